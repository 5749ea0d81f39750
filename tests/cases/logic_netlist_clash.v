module mv_ctrl(below, fire_a);
  input below;
  output fire_a;
  wire \ring[3] ;
  wire ring_3;
  sky130_fd_sc_hd__buf_2 u_fire_a (
    .A(\ring[3] ),
    .X(fire_a)
  );
endmodule
