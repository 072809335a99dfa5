// Single-vector wrapper of sar_cal for d_cosim under Verilator.
module sar_cal_cosim (
  input  logic [2:0] inputs,   // {comp, en, clk}
  output logic [5:0] outputs   // {half, done, code[3:0]}
);

  sar_cal core (
    .clk  (inputs[0]),
    .en   (inputs[1]),
    .comp (inputs[2]),
    .code (outputs[3:0]),
    .done (outputs[4]),
    .half (outputs[5])
  );

endmodule
