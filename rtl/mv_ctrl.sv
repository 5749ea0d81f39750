// Self-timed fire controller for the two flying-capacitor networks.
module mv_ctrl #(
  parameter int RING_STAGES = 13,   // odd
  parameter int COUNT_TAP = 3       // odd
) (
  input  logic below,
  input  logic rst_n,
  output logic fire_a,
  output logic fire_b
);

  logic phase;                      // network of the last fire, 1 for A
  logic done;                       // phase at the last re-arm
  logic run;
  logic go;
  logic last;
  logic early;
  logic [1:0] count;
  logic late;                       // second counting edge seen
  logic [RING_STAGES:1] ring;
  logic pulse_a;
  logic pulse_b;
  logic high;
  logic low;
  logic clear;

  assign run = phase ^ done;

  // FIRE AND RE-ARM LATCHES
  // Both latches close through their own output, because run changes as soon
  // as either one follows its input. No state waits for an edge, so a runt go
  // leaves phase either flipped or unchanged and costs one re-arm time at most.
  assign go = below & ~run & ~last;

  always_latch begin
    if (!rst_n)  phase = 1'b0;
    else if (go) phase = ~done;
  end

  always_latch begin
    if (!rst_n)            done = 1'b0;
    else if (last & run)   done = phase;
  end

  // RING
  // At a back-to-back re-arm run drops for 1 to 3 ns, and it must not fall after
  // ring[RING_STAGES] has risen, or ring[1] is pulled back in mid-edge. The tap
  // sits ten stages ahead of the ring's end, so run has fallen and risen again
  // before that edge at every corner.
  sky130_fd_sc_hd__conb_1 u_tie (.HI(high), .LO(low));

  // A reset holds every even node low, so the odd ones follow high and the ring is at rest within two
  // stages. Without it the edges of a transfer cut by a reset shorter than one pass run on, and a go at
  // the release adds a new edge to them.
  sky130_fd_sc_hd__inv_1 u_clear (.A(rst_n), .Y(clear));

  sky130_fd_sc_hd__a2111oi_0 u_start (
    .A1(ring[RING_STAGES]), .A2(run), .B1(low), .C1(low), .D1(low), .Y(ring[1])
  );

  for (genvar i = 1; i < RING_STAGES; i++) begin : g_ring
    sky130_fd_sc_hd__a2111oi_0 u_stage (
      .A1(ring[i]), .A2(high), .B1(i % 2 ? clear : low), .C1(low), .D1(low), .Y(ring[i+1])
    );
  end

  // LAP COUNTER
  // A 2-bit Johnson count, so every step changes one bit and the decodes cannot glitch. Only its two
  // flops see every lap, and the late latch tells the fifth counting edge from the first.
  always_ff @(posedge ring[COUNT_TAP] or negedge run) begin
    if (!run) count <= '0;
    else      count <= {count[0], ~count[1]};
  end

  // Instantiated, because synthesis folds the clear of a latch with a constant input into its gate.
  // late rises a latch delay after count[1], while ~count[1] in the decode of last falls after one
  // inverter, so last stays low at the second counting edge.
  sky130_fd_sc_hd__dlrtp_1 u_late (.D(high), .GATE(count[1]), .RESET_B(run), .Q(late));

  assign early = ~(count[1] | late);            // until the second counting edge: T_p
  assign last = late & count[0] & ~count[1];    // from the fifth counting edge: T_r

  // FIRE PULSES
  assign pulse_a = phase & ~done & early;
  assign pulse_b = ~phase & done & early;

  // The outputs also take rst_n, so a fire already on its way from go when a reset falls is cut at
  // the output instead of after the phase latch and the decode.
  sky130_fd_sc_hd__and2_2 u_fire_a (.A(pulse_a), .B(rst_n), .X(fire_a));
  sky130_fd_sc_hd__and2_2 u_fire_b (.A(pulse_b), .B(rst_n), .X(fire_b));

endmodule
