// Self-timed fire controller for the two flying-capacitor networks.
module mv_ctrl #(
  parameter int PULSE_STAGES = 15,     // T_p in delay stages
  parameter int LATE_CELLS = 2        // holds go high past the register's pulse width
) (
  input  logic below,
  input  logic rst_n,
  output logic fire_a,
  output logic fire_b
);

  localparam int REARM_STAGES = 3 * PULSE_STAGES;

  logic phase;
  logic go;
  logic armed;
  logic phase_late;
  logic rst_late;
  logic tap_p;
  logic tap_r;
  logic [REARM_STAGES:0] chain;
  logic [LATE_CELLS:0] late;
  logic [2:0] release_chain;
  logic pulse_a;
  logic pulse_b;

  // DELAY CHAIN
  assign chain[0] = phase;

  for (genvar i = 0; i < REARM_STAGES; i++) begin : g_chain
    mv_delay_stage u_delay (.a(chain[i]), .x(chain[i+1]));
  end

  assign tap_p = chain[PULSE_STAGES];
  assign tap_r = chain[REARM_STAGES];

  // GO PULSE WIDTH
  assign late[0] = phase;

  for (genvar i = 0; i < LATE_CELLS; i++) begin : g_late
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay (.A(late[i]), .X(late[i+1]));
  end

  assign phase_late = late[LATE_CELLS];

  // RESET RELEASE
  // The register leaves reset before go can rise, so a rail that is already
  // low at the release is served by a clean first edge.
  assign release_chain[0] = rst_n;

  for (genvar i = 0; i < 2; i++) begin : g_release
    sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay (.A(release_chain[i]), .X(release_chain[i+1]));
  end

  assign rst_late = release_chain[2];

  // TOGGLE
  assign armed = ~(phase_late ^ tap_r);
  assign go = below & armed & rst_late;

  always_ff @(posedge go or negedge rst_n) begin
    if (!rst_n) phase <= 1'b0;
    else        phase <= ~phase;
  end

  // FIRE PULSES
  // Gated by rst_n because a reset in mid-pulse would otherwise leave a
  // stray pulse on the other network while the chain drains.
  assign pulse_a = rst_n & phase & ~tap_p;
  assign pulse_b = rst_n & ~phase & tap_p;

  // Buffered for the networks' level shifters and their long wires.
  sky130_fd_sc_hd__buf_4 u_fire_a (.A(pulse_a), .X(fire_a));
  sky130_fd_sc_hd__buf_4 u_fire_b (.A(pulse_b), .X(fire_b));

endmodule
