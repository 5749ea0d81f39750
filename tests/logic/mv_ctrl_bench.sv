// Self-checking testbench of the synthesised mv_ctrl on the kit's cell models with SDF delays.
`timescale 1ns / 1ps

module mv_ctrl_bench;

  localparam int SEED = 7;
  localparam int RANDOM_SEGMENTS = 400;
  localparam int RUNT_TRIALS = 40;
  localparam real SWEEP_FROM = 110.0;    // stages after the crossing that fires
  localparam real SWEEP_TO = 140.0;
  localparam real SWEEP_STEP = 0.5;
  localparam real REST = 300.0;          // idle stages between trials, over two re-arm times
  localparam real LONE = 20.0;           // stages of a lone crossing

  logic below;
  logic rst_n;
  wire fire_a;
  wire fire_b;
  real d = 0.4;                          // ns, until measured from the ring
  int seed = SEED;
  string sdf;

  mv_ctrl dut (.below(below), .rst_n(rst_n), .fire_a(fire_a), .fire_b(fire_b));

  mv_ctrl_reference reference (
    .below(below), .rst_n(rst_n), .fire_a(fire_a), .fire_b(fire_b), .ring_tap(dut.ring_3), .run(dut.run)
  );

  realtime last_fire = -1;
  always @(posedge fire_a or posedge fire_b) last_fire = $realtime;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 100000) / 100000.0;
  endfunction

  task automatic idle(input real stages);
    below = 1'b0;
    #(stages * d);
  endtask

  task automatic crossing(input real stages);
    below = 1'b1;
    #(stages * d);
    below = 1'b0;
  endtask

  // RE-ARM SWEEPS
  int at_rearm = 0;
  int at_crossing = 0;
  int double_fires = 0;

  task automatic rising_sweep(input real offset);
    realtime first, second, lone_delay;
    below = 1'b1;
    first = $realtime;
    #(10.0 * d) below = 1'b0;
    lone_delay = last_fire - first;
    #((offset - 10.0) * d) below = 1'b1;
    second = $realtime;
    #(40.0 * d) below = 1'b0;
    if (last_fire > second) begin
      if (last_fire - second > lone_delay + d) at_rearm++;
      else at_crossing++;
    end
    idle(REST);
  endtask

  task automatic falling_sweep(input real offset);
    realtime first;
    below = 1'b1;
    first = $realtime;
    #(offset * d) below = 1'b0;
    #(20.0 * d);
    if (last_fire > first + 100.0 * d) double_fires++;
    idle(REST);
  endtask

  // RESET IN MID-PULSE
  task automatic reset_during(input real offset, input logic held);
    below = 1'b1;
    if (!held && offset > LONE) begin
      #(LONE * d) below = 1'b0;
      #((offset - LONE) * d) rst_n = 1'b0;
    end else begin
      #(offset * d) rst_n = 1'b0;
    end
    if (!held && offset <= LONE) #((LONE - offset) * d) below = 1'b0;
    #(50.0 * d) rst_n = 1'b1;
    #(60.0 * d) below = 1'b0;
    idle(REST);
    crossing(LONE);
    idle(REST);
  endtask

  task automatic short_reset(input real width);
    $display("case %0.3f ns: reset of %0.0f stages, 5 stages into a pulse, below held", $realtime + 5.0 * d, width);
    below = 1'b1;
    #(5.0 * d) rst_n = 1'b0;
    #(width * d) rst_n = 1'b1;
    #(400.0 * d);
    idle(REST);
  endtask

  // RANDOM SEQUENCE
  function automatic real random_stages();
    case ($unsigned($random(seed)) % 4)
      0: return uniform(0.01, 5.0);
      1: return uniform(5.0, 60.0);
      2: return uniform(60.0, 200.0);
      default: return uniform(200.0, 800.0);
    endcase
  endfunction

  task automatic random_segment();
    real high, low, offset, length;
    logic with_reset;
    high = random_stages();
    low = random_stages();
    with_reset = $unsigned($random(seed)) % 16 == 0;
    offset = uniform(0.0, high + low);
    length = uniform(1.0, 100.0);
    fork
      begin
        below = 1'b1;
        #(high * d) below = 1'b0;
        #(low * d);
      end
      if (with_reset) begin
        #(offset * d) rst_n = 1'b0;
        $display("case %0.3f ns: random reset of %0.1f stages", $realtime, length);
        #(length * d) rst_n = 1'b1;
      end
    join
  endtask

  // STIMULUS
  real offset;
  real widths [0:RUNT_TRIALS-1];
  real reset_offsets [0:11] = '{1.0, 3.0, 10.0, 25.0, 40.0, 43.0, 46.0, 60.0, 100.0, 124.0, 128.0, 132.0};
  real short_widths [0:5] = '{2.0, 4.0, 6.0, 8.0, 12.0, 16.0};
  int i;

  initial begin
    if (!$value$plusargs("sdf=%s", sdf)) begin
      $display("ERROR: no SDF given (+sdf=FILE)");
      $finish;
    end
    $sdf_annotate(sdf, dut);

    // below high through the reset release, then held for a run of transfers
    #1 rst_n = 1'b0;
    below = 1'b1;
    #50 rst_n = 1'b1;
    #600 below = 1'b0;
    #200;
    if (reference.stage_delay() > 0) d = reference.stage_delay();
    $display("stage delay from the first case: %0.4f ns", d);

    // lone crossings
    idle(REST);
    crossing(LONE);
    idle(REST);
    crossing(2.0);
    idle(REST);
    crossing(100.0);
    idle(REST);

    // runts, each followed by a crossing that must fire
    for (i = 0; i < RUNT_TRIALS; i++) begin
      widths[i] = i % 4 == 0 ? uniform(0.001, 0.1) : uniform(0.1, 8.0);
      crossing(widths[i]);
      idle(REST);
      crossing(LONE);
      idle(REST);
    end

    // below rising and falling across the re-arm edge
    for (offset = SWEEP_FROM; offset <= SWEEP_TO; offset += SWEEP_STEP) rising_sweep(offset);
    for (offset = SWEEP_FROM; offset <= SWEEP_TO; offset += SWEEP_STEP) falling_sweep(offset);
    $display("rising sweep: %0d trials fired at the re-arm edge, %0d at the crossing", at_rearm, at_crossing);
    $display("falling sweep: %0d trials fired a second transfer", double_fires);
    if (at_rearm == 0 || at_crossing == 0) begin
      $display("MISS: the rising sweep does not straddle the re-arm edge");
      reference.count_miss();
    end

    // reset in mid-pulse and in the re-arm time, below released or held
    for (i = 0; i < 12; i++) reset_during(reset_offsets[i], 1'b0);
    for (i = 0; i < 12; i++) reset_during(reset_offsets[i], 1'b1);

    // resets shorter than one pass of the ring, 5 stages into a pulse with below held
    for (i = 0; i < 6; i++) short_reset(short_widths[i]);

    // random sequence
    for (i = 0; i < RANDOM_SEGMENTS; i++) random_segment();

    idle(REST);
    reference.report();
  end

endmodule
