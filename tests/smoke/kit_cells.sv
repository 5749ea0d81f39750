// Delay models of the three kit cells that mv_ctrl instantiates, for the Icarus smoke run only.
`timescale 1ns / 1ps

module sky130_fd_sc_hd__a2111oi_0 (input A1, A2, B1, C1, D1, output Y);
  assign #0.55 Y = ~((A1 & A2) | B1 | C1 | D1);   // about the tt stage delay in the ring
endmodule

module sky130_fd_sc_hd__conb_1 (output HI, LO);
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule

module sky130_fd_sc_hd__buf_2 (input A, output X);
  assign #0.1 X = A;
endmodule
