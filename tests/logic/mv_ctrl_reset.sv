// Reset test of the synthesised mv_ctrl from an unknown state, on the kit's cell models with SDF delays.
`timescale 1ns / 1ps

module mv_ctrl_reset;

  localparam int CASES = 5;
  localparam realtime SETTLED = 20;      // ns of rst_n low after which the outputs must be known
  localparam realtime HOLD = 100;        // ns of rst_n low from time zero
  localparam realtime KNOWN = 10;        // ns before the release from which below is 0 or 1
  localparam realtime AFTER = 1000;      // ns watched after the release, several re-arm times
  localparam int TAP_EDGES = 100000;

  // below in reset: 0, 1, x, x, toggling through 0, 1 and x
  localparam logic [CASES-1:0] IN_RESET = {1'b0, 1'bx, 1'bx, 1'b1, 1'b0};
  localparam logic [CASES-1:0] AT_RELEASE = 5'b11010;

  logic rst_n = 1'b0;
  logic [CASES-1:0] below;
  wire [CASES-1:0] fire_a;
  wire [CASES-1:0] fire_b;
  string sdf;
  logic watching = 1'b0;
  logic [CASES-1:0] start_known = '0;
  logic [CASES-1:0] unknown_a_reset = '0;
  logic [CASES-1:0] unknown_b_reset = '0;
  logic [CASES-1:0] unknown_a_after = '0;
  logic [CASES-1:0] unknown_b_after = '0;
  int fires [0:CASES-1];
  int unknown_outputs;

  for (genvar c = 0; c < CASES; c++) begin : g_case
    mv_ctrl dut (.below(below[c]), .rst_n(rst_n), .fire_a(fire_a[c]), .fire_b(fire_b[c]));

    initial begin
      fires[c] = 0;
      if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
      // Icarus reads $isunknown of a concatenation as 1, so the XOR reduction tests for x and z.
      #0.001 start_known[c] = (^{dut.phase, dut.done, dut.count_0, dut.count_1, dut.late}) !== 1'bx;
    end

    always @(posedge fire_a[c] or posedge fire_b[c]) fires[c]++;

    // A ring without delays never lets time advance, so its edges are counted.
    int taps = 0;
    always @(posedge dut.ring_3) begin
      taps++;
      if (taps > TAP_EDGES) begin
        $display("ERROR: case %0d: the ring passed %0d counting edges", c, TAP_EDGES);
        $finish;
      end
    end
    always @(fire_a[c] or fire_b[c] or watching or rst_n) check(c);
  end

  task automatic check(input int c);
    if (!watching) return;
    if (rst_n === 1'b1) begin
      if (fire_a[c] !== 1'b0 && fire_a[c] !== 1'b1) unknown_a_after[c] = 1'b1;
      if (fire_b[c] !== 1'b0 && fire_b[c] !== 1'b1) unknown_b_after[c] = 1'b1;
    end else begin
      if (fire_a[c] !== 1'b0 && fire_a[c] !== 1'b1) unknown_a_reset[c] = 1'b1;
      if (fire_b[c] !== 1'b0 && fire_b[c] !== 1'b1) unknown_b_reset[c] = 1'b1;
    end
  endtask

  // STIMULUS
  initial begin
    below = IN_RESET;
    if (!$value$plusargs("sdf=%s", sdf)) begin
      $display("ERROR: no SDF given (+sdf=FILE)");
      $finish;
    end

    // below toggles in the last case
    fork
      repeat (4) begin
        #7 below[4] = 1'b0;
        #7 below[4] = 1'b1;
        #7 below[4] = 1'bx;
      end
      #SETTLED watching = 1'b1;
    join

    #(HOLD - KNOWN - $realtime) below = AT_RELEASE;
    #KNOWN rst_n = 1'b1;
    #AFTER;

    if (start_known != '0) begin
      $display("ERROR: the latches and counter of case(s) %b were not unknown at the start", start_known);
      $finish;
    end
    unknown_outputs = 0;
    for (int c = 0; c < CASES; c++) begin
      $display("case %0d: below %0s in reset and %b at the release, %0d fires after it; fire_a %0s, fire_b %0s",
               c, c == CASES - 1 ? "toggling" : IN_RESET[c] === 1'bx ? "x" : IN_RESET[c] ? "1" : "0", AT_RELEASE[c],
               fires[c], unknown_a_reset[c] || unknown_a_after[c] ? "UNKNOWN" : "known",
               unknown_b_reset[c] || unknown_b_after[c] ? "UNKNOWN" : "known");
      unknown_outputs += unknown_a_reset[c] + unknown_b_reset[c] + unknown_a_after[c] + unknown_b_after[c];
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
