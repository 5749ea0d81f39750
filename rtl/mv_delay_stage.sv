// Interface of the loaded delay stage, whose transistors and load are in cells/mv_delay_stage.spice.
(* blackbox *)
module mv_delay_stage (
  input  logic a,
  output logic x
);
endmodule
