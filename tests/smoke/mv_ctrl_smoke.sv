// Icarus smoke run of mv_ctrl on delay models of its kit cells.
`timescale 1ns / 1ps

module mv_ctrl_smoke;

  logic below = 1'b1;
  logic rst_n = 1'b0;
  logic fire_a;
  logic fire_b;
  int errors = 0;
  int fires_a = 0;
  int fires_b = 0;
  realtime last_rise;
  realtime first_rise = -1;
  logic last_network;               // 1 for A
  logic reset_seen = 1'b1;          // the next fire must be A
  realtime pulse = -1;
  realtime rearm = -1;
  localparam realtime STAGE = 0.55;

  mv_ctrl dut (.below(below), .rst_n(rst_n), .fire_a(fire_a), .fire_b(fire_b));

  // CHECKS
  task automatic fired(input logic network);
    if (first_rise < 0)
      first_rise = $realtime;
    if (reset_seen ? !network : network == last_network) begin
      $display("ERROR %0t: network %s fired out of turn", $realtime, network ? "A" : "B");
      errors++;
    end
    reset_seen = 1'b0;
    if (fire_a && fire_b) begin
      $display("ERROR %0t: both networks fire", $realtime);
      errors++;
    end
    if (rearm < 0 && fires_a + fires_b == 1)
      rearm = $realtime - last_rise;
    last_network = network;
    last_rise = $realtime;
  endtask

  always @(negedge rst_n) reset_seen = 1'b1;
  always @(negedge fire_a) if (pulse < 0 && first_rise >= 0) pulse = $realtime - last_rise;
  always @(posedge fire_a) begin fired(1'b1); fires_a++; end
  always @(posedge fire_b) begin fired(1'b0); fires_b++; end

  // STIMULUS
  initial begin
    #100 rst_n = 1'b1;
    #480 below = 1'b0;
    if (first_rise < 100 || first_rise > 102) begin
      $display("ERROR: first fire at %0t, not at the reset release", first_rise);
      errors++;
    end
    if (pulse < 40 * STAGE || pulse > 46 * STAGE || rearm < 92 * STAGE || rearm > 100 * STAGE) begin
      $display("ERROR: T_p %0.2f ns and T_r %0.2f ns, not 42 and 94 stage delays", pulse, rearm);
      errors++;
    end
    if (fires_a + fires_b < 8) begin
      $display("ERROR: %0d fires with below held", fires_a + fires_b);
      errors++;
    end

    // lone pulse
    #170 below = 1'b1;
    #10 below = 1'b0;
    #100;
    if (last_rise < 750 || last_rise > 752) begin
      $display("ERROR: the lone pulse did not fire at once");
      errors++;
    end

    // reset in mid-pulse, then network A must come next
    #100 below = 1'b1;
    #10 rst_n = 1'b0;
    #10 below = 1'b0;
    #5;
    if (fire_a || fire_b) begin
      $display("ERROR: a fire pulse outlives the reset");
      errors++;
    end
    #275 rst_n = 1'b1;
    #100 below = 1'b1;
    #10 below = 1'b0;
    #2;
    if (!fire_a) begin
      $display("ERROR: network A does not fire first after the reset");
      errors++;
    end
    #100;

    $display("T_p %0.2f ns, T_r %0.2f ns, %0d fires of A, %0d of B, %0d errors", pulse, rearm, fires_a, fires_b, errors);
    if (errors == 0) $display("SMOKE PASS");
    else $display("SMOKE FAIL");
    $finish;
  end

endmodule
