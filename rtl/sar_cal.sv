// Successive-approximation search of the tail code, two clock cycles a bit.
module sar_cal (
  input  logic       clk,
  input  logic       en,    // asynchronous, low resets everything
  input  logic       comp,  // swing above the reference
  output logic [3:0] code,
  output logic       half,  // half a tail step, added with the final code
  output logic       done
);

  logic [1:0] sync;
  logic [3:0] trial;    // one-hot bit under trial
  logic       settled;  // second cycle of a trial

  // ENABLE SYNCHRONISER
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  // SEARCH
  // A decision is read two rising edges after its trial is applied, so the
  // comparator decides at least 30 ns after the code change.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      code    <= 4'b1000;
      half    <= 1'b0;
      trial   <= 4'b1000;
      settled <= 1'b0;
      done    <= 1'b0;
    end else if (sync[1] && !done) begin
      if (trial == 4'b0000) begin
        done <= 1'b1;  // one clock after the last code, once the swing has settled
      end else begin
        settled <= !settled;
        if (settled) begin
          code  <= (comp ? code & ~trial : code) | (trial >> 1);
          half  <= trial[0];
          trial <= trial >> 1;
        end
      end
    end
  end

endmodule
