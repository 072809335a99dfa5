// Self-checking testbench of sar_cal, driven by the model's amplitude against tail code.
`timescale 1ns / 1ps

module sar_cal_tb;

  localparam real PERIOD = 20.0;  // 50 MHz cal_clk
  localparam real LAG = 20.0;     // swing settling after a code change
  localparam real DECIDE = 3.0;   // StrongARM and SR latch after the falling edge
  localparam int DONE_EDGE = 11;  // two for the synchroniser, two a bit, one for done
  localparam int LAST_EDGE = DONE_EDGE - 1;

  logic       cal_clk = 1'b0;
  logic       running = 1'b1;
  logic       en = 1'b0;
  logic       comp = 1'b0;
  logic [3:0] code;
  logic       half;
  logic       done;

  logic [15:0] amplitude [0:31];  // mV, index 2*code + half
  logic [15:0] swing;             // mV, as the detector sees it
  real         reference;         // mV
  string       table_path;

  int failures = 0;
  int checks = 0;

  sar_cal dut (.clk(cal_clk), .en(en), .comp(comp), .code(code), .half(half), .done(done));

  // CLOCK
  // A stopped clock keeps its level, and edges stay on the 10 ns grid.
  initial forever begin
    #(PERIOD / 2);
    if (running) cal_clk = !cal_clk;
  end

  // OSCILLATOR
  // Transport delay, so every code change reaches the swing LAG later and in order.
  always @(code or half) swing <= #(LAG) amplitude[{code, half}];

  // DETECTOR AND COMPARATOR
  // The StrongARM evaluates while clkcomp is low, so it decides on the falling edge
  // of cal_clk and its SR latch holds the decision until the next falling edge.
  always @(negedge cal_clk) comp <= #(DECIDE) (swing > reference);

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_idle(input string name);
    check(code === 4'b1000 && half === 1'b0 && done === 1'b0,
          $sformatf("%s: code %b half %b done %b while en is low", name, code, half, done));
  endtask

  function automatic logic [3:0] golden(input real level);
    golden = 4'd0;
    for (int trial = 0; trial < 16; trial++)
      if (amplitude[2 * trial] < level) golden = trial[3:0];
  endfunction

  function automatic real between(input int target);
    if (target < 15) return (amplitude[2 * target] + amplitude[2 * target + 2]) / 2.0;
    return amplitude[30] + (amplitude[30] - amplitude[28]) / 2.0;
  endfunction

  // ONE SEARCH
  // en rises phase ns after a rising edge and is followed edge by edge. The
  // search is aborted after abort_edge, or its clock held for 400 ns after
  // stop_edge, stopped high or low. Zero turns either off.
  task automatic search(input string name, input real level, input real phase, input int idle_edges,
                        input int abort_edge, input int stop_edge, input bit stop_low);
    logic [3:0] expected;
    logic [3:0] held_code;
    logic       held_half;
    int         done_edge;

    reference = level;
    expected = golden(level);
    done_edge = 0;

    en = 1'b0;
    #0.1;
    check_idle({name, ", at reset"});
    repeat (idle_edges) begin
      @(posedge cal_clk);
      #1;
      check_idle({name, ", before en"});
    end

    @(posedge cal_clk);
    #(phase);
    en = 1'b1;

    for (int count = 1; count <= (abort_edge > 0 ? abort_edge : DONE_EDGE + 2); count++) begin
      @(posedge cal_clk);
      #1;
      if (done === 1'b1 && done_edge == 0) done_edge = count;
      check(done === (count >= DONE_EDGE), $sformatf("%s: done %b after edge %0d", name, done, count));
      if (count < LAST_EDGE)
        check(half === 1'b0, $sformatf("%s: half %b after edge %0d", name, half, count));
      if (count >= LAST_EDGE)
        check(code === expected && half === 1'b1,
              $sformatf("%s: code %0d half %b after edge %0d, expected %0d half 1",
                        name, code, half, count, expected));

      if (count == stop_edge) begin
        if (stop_low) @(negedge cal_clk);
        #1;
        running = 1'b0;
        held_code = code;
        held_half = half;
        repeat (40) begin
          #10;
          check(code === held_code && half === held_half && done === 1'b0,
                $sformatf("%s: code %b half %b done %b with the clock stopped", name, code, half, done));
        end
        running = 1'b1;
      end
    end

    if (abort_edge > 0) begin
      #3;
      en = 1'b0;
      #0.1;
      check_idle({name, ", at abort"});
      repeat (3) begin
        @(posedge cal_clk);
        #1;
        check_idle({name, ", after abort"});
      end
    end else begin
      check(done_edge == DONE_EDGE, $sformatf("%s: done rose after edge %0d, expected %0d", name, done_edge, DONE_EDGE));
    end
  endtask

  // CASES
  real phases [0:2];

  initial begin
    if (!$value$plusargs("table=%s", table_path)) table_path = "benches/amplitude_table.mem";
    $readmemh(table_path, amplitude);
    foreach (amplitude[index])
      if ($isunknown(amplitude[index])) $fatal(1, "%s: entry %0d is missing", table_path, index);
    reference = 1000.0;
    phases[0] = 1.0;   // just after a rising edge
    phases[1] = 10.0;  // mid-period
    phases[2] = 19.5;  // just before the next

    // en is low from time zero without a falling edge, so the first rising edge resets the flops
    @(posedge cal_clk);

    // every target code
    for (int target = 0; target < 16; target++) begin
      check(golden(between(target)) == target,
            $sformatf("table: reference %0.1f mV gives code %0d, expected %0d", between(target), golden(between(target)), target));
      search($sformatf("code %0d", target), between(target), phases[target % 3], 2, 0, 0, 1'b0);
    end
    search("below code 0", amplitude[0] - 10.0, 1.0, 2, 0, 0, 1'b0);

    // nominal reference at three phases of en
    foreach (phases[index])
      search($sformatf("1000 mV, en %0.1f ns after the edge", phases[index]), 1000.0, phases[index], 2, 0, 0, 1'b0);

    // aborted searches, each followed at once by another
    search("abort mid-bit", between(6), 1.0, 2, 5, 0, 1'b0);
    search("after abort mid-bit", between(9), 10.0, 0, 0, 0, 1'b0);
    search("abort before done", between(12), 1.0, 2, LAST_EDGE, 0, 1'b0);
    search("after abort before done", between(3), 19.5, 0, 0, 0, 1'b0);

    // clock stopped mid-search
    search("clock stopped high", between(5), 1.0, 2, 0, 6, 1'b0);
    search("clock stopped low", between(10), 10.0, 2, 0, 5, 1'b1);

    en = 1'b0;
    #0.1;
    check_idle("end");
    $display("sar_cal_tb: %0d failures in %0d checks", failures, checks);
    $finish;
  end

endmodule
