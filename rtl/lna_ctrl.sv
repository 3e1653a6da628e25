// LNA control logic

module lna_ctrl (
  input  logic       en,
  input  logic [4:0] trim,
  output logic [4:0] dac_bn,
  output logic       pd,
  output logic       pdb
);

  // Gate each trim bit with the enable, active low
  assign dac_bn = ~(trim & {5{en}});

  // Power-down pair for the fixed DAC units and the bias pull-down
  assign pd  = ~en;
  assign pdb = en;

endmodule
