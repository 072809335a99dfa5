// Reset test of sar_cal: no output may stay unknown once en has reset it.
`timescale 1ns / 1ps

module sar_cal_reset_tb;

  localparam int TARGET = 9;

  logic       cal_clk = 1'b0;
  logic       en = 1'b0;
  logic       comp;       // unknown until the first decision
  logic [3:0] code;
  logic       half;
  logic       done;
  logic       sampling = 1'b0;
  logic [5:0] outputs;

  int unknowns = 0;
  int samples = 0;

  sar_cal dut (.clk(cal_clk), .en(en), .comp(comp), .code(code), .half(half), .done(done));

  always #10 cal_clk = !cal_clk;

  // DETECTOR
  // The swing is above the reference whenever the code is above TARGET. An
  // unknown code gives an unknown decision, so it cannot hide in comp.
  always @(negedge cal_clk) comp <= #3 (code > TARGET);

  // SAMPLING
  // Outputs are sampled just before each rising edge.
  assign outputs = {half, done, code};

  always @(posedge cal_clk) begin
    if (sampling) begin
      samples++;
      foreach (outputs[index])
        if ($isunknown(outputs[index])) unknowns++;
    end
  end

  initial begin
    // en is low from time zero without a falling edge, so only the first
    // rising edge can reset the flops
    @(negedge cal_clk);
    sampling = 1'b1;
    repeat (4) @(posedge cal_clk);

    // search after reset
    #1 en = 1'b1;
    repeat (14) @(posedge cal_clk);

    // reset with the clock running, then a second search
    #5 en = 1'b0;
    repeat (3) @(posedge cal_clk);
    #1 en = 1'b1;
    repeat (14) @(posedge cal_clk);

    #1;
    $display("sar_cal_reset_tb: %0d unknown output bits in %0d samples", unknowns, samples);
    $finish;
  end

endmodule
