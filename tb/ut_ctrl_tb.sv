// Self-checking testbench of ut_ctrl with the kit cell models.
`timescale 1ns/1ps

module ut_ctrl_tb;

  // DUT AND CLOCK

  logic       clk = 1'b0;
  logic       rst_n;  // unknown until the reset test drives it
  logic       en;
  logic [2:0] osr = 3'd0;
  logic       bs = 1'b0;
  logic       pd, rst, valid, busy;
  logic [9:0] code;
  logic [1:0] frac;

  ut_ctrl dut (.*);

  // Icarus misreads $isunknown of a concatenation, so the outputs are
  // gathered on one vector first.
  wire [15:0] outputs = {pd, rst, code, frac, valid, busy};

  always #500 clk = ~clk;  // 1 MHz, rising at 500 ns

  // Outputs are read this long after the edge that moves them, which leaves
  // room for the unit delays of a gate-level run.
  localparam int SETTLE = 10;

  // RESULTS

  integer passed = 0;
  integer failed = 0;
  integer unknowns = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  function automatic integer length_of(input logic [2:0] setting);
    return 128 << ((setting > 5) ? 5 : setting);
  endfunction

  function automatic logic [11:0] expected_result(input integer ones, input integer length);
    integer scaled;
    scaled = ones * 4096 / length;
    return (scaled > 4095) ? 12'hfff : scaled[11:0];
  endfunction

  // COMPARATOR STAND-IN

  // bs changes 100 ns after the rising edge, as the comparator output does.
  localparam int ZEROS = 0, ONES = 1, THREE_IN_EIGHT = 2, RANDOM = 3;

  int          pattern = ZEROS;
  int          tick = 0;
  logic [15:0] lfsr = 16'hace1;

  always @(posedge clk) begin
    #100;
    tick++;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    case (pattern)
      ONES:           bs = 1'b1;
      THREE_IN_EIGHT: bs = (tick % 8) < 3;
      RANDOM:         bs = lfsr[0];
      default:        bs = 1'b0;
    endcase
  end

  // SCOREBOARD

  // Counts the packets that the sampler would move (falling edges with rst
  // low) and checks valid, rst, code and frac against them on every rising
  // edge. It reads nothing inside the DUT.
  integer      counted = 0;
  integer      ones_seen = 0;
  integer      conversions = 0;
  bit          ended = 0;
  bit          checking = 0;

  always @(negedge clk) begin
    if (pd) begin
      counted   = 0;
      ones_seen = 0;
    end else if (!rst) begin
      counted++;
      ones_seen += bs;
    end
  end

  always @(posedge clk) begin
    #SETTLE;
    if (checking) begin
      check(!$isunknown(outputs), "no unknown output");
      check(counted <= length_of(osr), "no more than N packets counted");
      if (ended) check(rst === 1'b0 || pd, "rst high for one cycle between conversions");
      ended = 0;
      if (!pd && counted == length_of(osr)) begin
        check(valid === 1'b1, "valid after the Nth counted packet");
        check(rst === 1'b1, "rst after the Nth counted packet");
        check({code, frac} === expected_result(ones_seen, counted),
              $sformatf("result %0d.%0d for %0d ones in %0d", code, frac, ones_seen, counted));
        conversions++;
        counted   = 0;
        ones_seen = 0;
        ended     = 1;
      end else begin
        check(valid === 1'b0, "valid only after the Nth counted packet");
      end
    end
  end

  always @(posedge valid)
    if (checking) check(!pd && counted == length_of(osr), "valid rises only at the end of a conversion");

  // SEQUENCES

  task automatic wait_conversion(input integer limit);
    integer start;
    start = conversions;
    repeat (limit) begin
      @(posedge clk);
      #(SETTLE + 1);
      if (conversions != start) return;
    end
    check(0, "conversion ends in time");
  endtask

  // en changes 200 ns after a falling edge, while clk is low.
  task automatic wake();
    integer edges;
    @(negedge clk);
    #200 en = 1'b1;
    #SETTLE check(pd === 1'b0, "pd falls with en, without a clock edge");
    check(valid === 1'b0, "valid low at wake");
    edges = 0;
    while (rst === 1'b1 && edges < 10) begin
      @(posedge clk);
      #SETTLE edges++;
      if (edges == 2) check(busy === 1'b1, "busy after the synchroniser");
    end
    check(edges == 5, $sformatf("rst released on the fifth rising edge after wake (%0d)", edges));
  endtask

  task automatic sleep();
    @(negedge clk);
    #200 en = 1'b0;
    #SETTLE check(pd === 1'b1 && valid === 1'b0 && busy === 1'b0 && rst === 1'b1,
             "pd, valid, busy and rst at once when en falls");
  endtask

  task automatic convert(input int source, input logic [2:0] setting);
    pattern = source;
    osr     = setting;
    wake();
    wait_conversion(length_of(setting) + 4);
  endtask

  // TESTS

  integer      gclk_edges;
  logic [11:0] kept;
  bit          frac_seen;

  always @(posedge dut.gclk) gclk_edges++;

  initial begin
    // Reset: every output known and at its reset value, clock gated off
    gclk_edges = 0;
    #10 rst_n = 1'b0;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #SETTLE for (int i = 0; i < $bits(outputs); i++) unknowns += $isunknown(outputs[i]);
    check(unknowns == 0, "no unknown output after reset");
    check(pd && rst && !valid && !busy && code == 0 && frac == 0, "reset values");
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #SETTLE check(pd && rst && !valid && !busy, "asleep after reset");
    check(gclk_edges == 0, "gated clock quiet while asleep");
    checking = 1;

    // 128 cycles of three ones in eight, then a pseudo-random one back to back
    convert(THREE_IN_EIGHT, 3'd0);
    check(code == 10'd384 && frac == 2'd0, $sformatf("128 cycles, 48 ones give 384 (%0d)", code));
    pattern = RANDOM;
    wait_conversion(132);
    sleep();

    // Full scale saturates, zero stays zero
    convert(ONES, 3'd0);
    check(code == 10'd1023 && frac == 2'd3, "all ones saturate at 1023");
    sleep();
    convert(ZEROS, 3'd1);
    check(code == 10'd0 && frac == 2'd0, "all zeros read 0");
    sleep();

    // Every conversion length, with the fraction at 2048 and 4096
    frac_seen = 0;
    for (int setting = 1; setting < 8; setting++) begin
      convert(RANDOM, setting[2:0]);
      if (setting == 4) check(frac[0] == 1'b0, "frac LSB zero at 2048 cycles");
      if (setting >= 4) frac_seen |= frac != 2'd0;
      sleep();
    end
    check(frac_seen, "frac exercised at 2048 and 4096 cycles");

    // en falls while valid is high and clk is low, then wakes
    pattern = RANDOM;
    osr     = 3'd0;
    wake();
    wait_conversion(132);
    check(valid === 1'b1 && clk === 1'b1, "valid high before the drop");
    kept = {code, frac};
    @(negedge clk);
    #100 en = 1'b0;
    #SETTLE check(valid === 1'b0 && busy === 1'b0, "valid and busy cleared at once by en low");
    gclk_edges = 0;
    repeat (5) @(posedge clk);
    #SETTLE check({code, frac} === kept && valid === 1'b0, "code kept and valid low in sleep");
    check(gclk_edges == 0, "gated clock quiet in sleep");
    wake();
    check({code, frac} === kept, "code kept across sleep");
    repeat (64) begin
      @(posedge clk);
      #SETTLE check(valid === 1'b0 && {code, frac} === kept, "valid low and code kept until the new result");
    end
    wait_conversion(132);

    // en falls in the middle of a conversion, clk high
    repeat (40) @(posedge clk);
    #200 en = 1'b0;
    #SETTLE check(pd && rst && !valid && !busy, "conversion abandoned when en falls");
    repeat (3) @(posedge clk);
    wake();
    wait_conversion(132);
    sleep();

    // rst_n clears the result
    check({code, frac} !== 12'd0, "result non-zero before rst_n");
    #300 rst_n = 1'b0;
    #SETTLE check(pd && code == 0 && frac == 0 && !valid && !busy, "rst_n clears code and frac");
    #2000 rst_n = 1'b1;

    checking = 0;
    $display("conversions = %0d", conversions);
    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

  // A hung sequence must not run for ever
  initial begin
    #50ms;
    check(0, "testbench finished in time");
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1);
  end

endmodule
