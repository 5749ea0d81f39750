module mv_ctrl(below, rst_n, fire_a, fire_b);
  input below;
  wire below;
  output fire_a;
  wire fire_a;
  wire \ring[3] ;
  wire \ring[4] ;
  wire run;
  sky130_fd_sc_hd__a2111oi_0 \g_ring[3].u_stage  (
    .A1(\ring[3] ),
    .A2(run),
    .Y(\ring[4] )
  );
  sky130_fd_sc_hd__buf_2 u_fire_a (
    .A(\ring[4] ),
    .X(fire_a)
  );
endmodule
