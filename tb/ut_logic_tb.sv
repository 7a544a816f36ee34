// Self-checking testbench of ut_ctrl around the real-number modulator model.
`timescale 1ns/1ps

module ut_logic_tb;

  // DUT, MODEL AND CLOCK

  logic       clk = 1'b0;
  logic       rst_n;  // unknown until the reset test drives it
  logic       en;
  logic [2:0] osr;
  logic       bs;
  logic       pd, rst, valid, busy;
  logic [9:0] code;
  logic [1:0] frac;

  ut_ctrl dut (.*);

  ut_modulator modulator (
      .clk(clk),
      .rst(rst),
      .bs (bs)
  );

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

  function automatic string output_name(input int index);
    if (index == 15) return "pd";
    if (index == 14) return "rst";
    if (index >= 4) return $sformatf("code[%0d]", index - 4);
    if (index >= 2) return $sformatf("frac[%0d]", index - 2);
    if (index == 1) return "valid";
    return "busy";
  endfunction

  // SCOREBOARD

  // Counts the packets that the model moves (falling edges with rst low) and
  // the ones among them, from the ports alone, and checks valid, rst, busy,
  // code and frac against them on every rising edge. The length is that of
  // the setting held at the conversion's start: osr at the last falling edge
  // with rst high, as the datasheet states.
  logic [2:0] held = 3'd0;
  integer counted = 0;
  integer ones_seen = 0;
  integer conversions = 0;
  integer last_ones = 0;
  integer last_length = 0;
  bit     ended = 0;
  bit     checking = 0;

  always @(negedge clk) begin
    if (pd || rst) begin
      counted   = 0;
      ones_seen = 0;
      held      = osr;
    end else begin
      counted++;
      ones_seen += bs;
    end
  end

  // A drop of en shorter than a clock phase abandons the conversion without
  // rst ever being seen at a falling edge.
  always @(posedge pd) begin
    counted   = 0;
    ones_seen = 0;
    ended     = 0;
  end

  always @(posedge clk) begin
    #SETTLE;
    if (checking) begin
      check(!$isunknown(outputs), "no unknown output");
      check(counted <= length_of(held), "no more than N packets counted");
      if (counted > 0) check(busy === 1'b1 && !pd, "busy while converting");
      if (ended) check(rst === 1'b0 || pd, "rst high for one cycle between conversions");
      ended = 0;
      if (!pd && counted == length_of(held)) begin
        check(valid === 1'b1, "valid after the Nth counted packet");
        check(rst === 1'b1, "rst after the Nth counted packet");
        check({code, frac} === expected_result(ones_seen, counted),
              $sformatf("code %0d frac %0d for %0d ones in %0d", code, frac, ones_seen, counted));
        conversions++;
        last_ones   = ones_seen;
        last_length = counted;
        counted     = 0;
        ones_seen   = 0;
        ended       = 1;
      end else begin
        check(valid === 1'b0, "valid only after the Nth counted packet");
      end
    end
  end

  always @(posedge valid)
    if (checking) check(!pd && counted == length_of(held), "valid rises only at the end of a conversion");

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

  // Raises en now and follows the wake sequence up to the release of rst.
  task automatic rise();
    integer edges;
    en = 1'b1;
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

  // en changes 200 ns after a falling edge, while clk is low.
  task automatic wake();
    @(negedge clk);
    #200 rise();
  endtask

  task automatic sleep();
    @(negedge clk);
    #200 en = 1'b0;
    #SETTLE check(pd === 1'b1 && valid === 1'b0 && busy === 1'b0 && rst === 1'b1,
             "pd, valid, busy and rst at once when en falls");
  endtask

  task automatic convert(input logic [2:0] setting);
    osr = setting;
    wake();
    wait_conversion(length_of(setting) + 4);
  endtask

  // The model is set only while ut_ctrl sleeps, when rst holds its state at zero.
  task automatic set_temperature(input real celsius);
    modulator.temperature_c = celsius;
  endtask

  // RESET TEST

  // Every output bit that is unknown at one of the stages counts once.
  bit [15:0] unknown_seen = '0;

  task automatic count_unknowns(input string stage);
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) begin
        if (!unknown_seen[i]) $display("unknown output %s %s", output_name(i), stage);
        unknown_seen[i] = 1'b1;
      end
  endtask

  // TESTS

  integer      gclk_edges;
  logic [11:0] kept;
  logic [11:0] first;
  logic [11:0] results[3][8];
  real         threshold;
  real         temperatures[3] = '{0.0, 35.0, 70.0};
  bit          frac_seen;

  always @(posedge dut.gclk) gclk_edges++;

  initial begin
    // Reset: inputs from unknown to their reset values, clock gated off
    gclk_edges = 0;
    #10 rst_n = 1'b0;
    en  = 1'b0;
    osr = 3'd0;
    repeat (3) @(posedge clk);
    #SETTLE count_unknowns("in reset");
    check(pd && rst && !valid && !busy && code == 0 && frac == 0, "reset values");

    // Settings and en move while rst_n is still low
    @(negedge clk);
    #200 osr = 3'd5;
    en = 1'b1;
    #SETTLE check(pd === 1'b1, "pd held by rst_n");
    repeat (3) @(posedge clk);
    #SETTLE count_unknowns("with en high in reset");
    check(pd && rst && !valid && !busy && code == 0 && frac == 0, "reset values with en high");
    @(negedge clk);
    #200 en = 1'b0;
    osr = 3'd0;

    // Release, asleep
    repeat (2) @(posedge clk);
    #300 rst_n = 1'b1;
    gclk_edges = 0;
    repeat (3) @(posedge clk);
    #SETTLE count_unknowns("asleep after reset");
    check(pd && rst && !valid && !busy, "asleep after reset");
    check(gclk_edges == 0, "gated clock quiet while asleep");

    // First wake
    threshold = modulator.threshold;
    set_temperature(35.0);
    checking = 1;
    wake();
    count_unknowns("at the first wake");
    unknowns = $countones(unknown_seen);
    check(unknowns == 0, "no unknown output after reset");
    wait_conversion(length_of(osr) + 4);
    check({code, frac} === 12'(last_ones * 32) && last_length == 128,
          $sformatf("128 cycles of %0d ones read code %0d frac %0d", last_ones, code, frac));
    first = {code, frac};

    // Back to back, from the same reset state of the model
    wait_conversion(132);
    check({code, frac} === first, "back-to-back conversion repeats the first");
    sleep();

    // Full scale saturates, zero stays zero
    modulator.threshold = -1.0e6;
    convert(3'd0);
    check(code == 10'd1023 && frac == 2'd3, "all ones at 128 cycles saturate at code 1023 frac 3");
    sleep();
    convert(3'd5);
    check(code == 10'd1023 && frac == 2'd3, "all ones at 4096 cycles saturate at code 1023 frac 3");
    sleep();
    modulator.threshold = 1.0e6;
    convert(3'd1);
    check(code == 10'd0 && frac == 2'd0, "all zeros read code 0 frac 0 at 256 cycles");
    sleep();
    convert(3'd7);
    check(code == 10'd0 && frac == 2'd0, "all zeros read code 0 frac 0 at 4096 cycles");
    sleep();
    modulator.threshold = threshold;

    // Every setting at three temperatures
    frac_seen = 0;
    foreach (temperatures[t]) begin
      set_temperature(temperatures[t]);
      for (int setting = 0; setting < 8; setting++) begin
        convert(setting[2:0]);
        results[t][setting] = {code, frac};
        $display("%0.0f C, osr %0d: code %0d frac %0d", temperatures[t], setting, code, frac);
        if (setting == 4) check(frac[0] == 1'b0, "frac LSB zero at 2048 cycles");
        if (setting >= 4) frac_seen |= frac != 2'd0;
        sleep();
      end
      check(results[t][6] === results[t][5] && results[t][7] === results[t][5],
            $sformatf("osr 6 and 7 read as osr 5 at %0.0f C", temperatures[t]));
    end
    check(frac_seen, "frac exercised at 2048 and 4096 cycles");
    for (int setting = 0; setting < 8; setting++)
      check(results[0][setting] < results[1][setting] && results[1][setting] < results[2][setting],
            $sformatf("result at osr %0d rises from 0 C to 35 C to 70 C", setting));

    // en falls while valid is high and clk is low, then wakes
    set_temperature(35.0);
    osr = 3'd0;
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

    // en drops for 200 ns in the middle of a conversion, clk low
    osr = 3'd2;
    wake();
    kept = {code, frac};
    repeat (300) @(posedge clk);
    @(negedge clk);
    #100 en = 1'b0;
    #SETTLE check(pd && rst && !valid && !busy, "conversion abandoned by a short drop");
    #190 rise();
    check({code, frac} === kept, "code kept across a short drop");
    wait_conversion(length_of(osr) + 4);

    // en drops for 200 ns while valid is high, clk high
    kept = {code, frac};
    wait_conversion(length_of(osr) + 4);
    check(valid === 1'b1 && {code, frac} === kept, "same result before the drop");
    #190 en = 1'b0;
    #SETTLE check(pd && rst && !valid && !busy, "valid cleared by a short drop");
    #190 rise();
    check({code, frac} === kept && valid === 1'b0, "code kept and valid low after a short drop");
    wait_conversion(length_of(osr) + 4);
    check({code, frac} === kept, "conversion after a short drop repeats the last");
    sleep();

    // osr moves inside conversions: each conversion keeps the setting held at
    // its start. The first is 256 cycles long while osr reads 0, 5 and 2.
    set_temperature(35.0);
    osr = 3'd1;
    wake();
    repeat (20) @(posedge clk);
    #200 osr = 3'd0;
    repeat (130) @(posedge clk);
    #300 osr = 3'd5;
    repeat (80) @(posedge clk);
    #200 osr = 3'd2;
    wait_conversion(256);
    check(last_length == 256, $sformatf("osr moved to 0, 5 and 2 inside a 256-cycle conversion (%0d)", last_length));
    // The next starts from the setting held in the cycle between the two;
    // osr moves 200 ns after that cycle's falling edge and in the middle.
    @(negedge clk);
    #200 osr = 3'd0;
    repeat (300) @(posedge clk);
    #100 osr = 3'd3;
    wait_conversion(512);
    check(last_length == 512, $sformatf("osr moved to 0 and 3 inside a 512-cycle conversion (%0d)", last_length));
    // osr moves 200 ns after the falling edge of the reset cycle between two
    // conversions: that edge has already loaded 3, so the next runs 1024
    // cycles, and the one after it reads 0.
    check(rst === 1'b1, "rst high in the cycle after valid");
    @(negedge clk);
    #200 osr = 3'd0;
    wait_conversion(1028);
    check(last_length == 1024, $sformatf("osr moved after the last loading edge kept 1024 cycles (%0d)", last_length));
    wait_conversion(132);
    check(last_length == 128, $sformatf("the following conversion read osr 0 (%0d)", last_length));
    sleep();

    // rst_n clears the result
    check({code, frac} !== 12'd0, "result non-zero before rst_n");
    #300 rst_n = 1'b0;
    #SETTLE check(pd && code == 0 && frac == 0 && !valid && !busy, "rst_n clears code and frac");
    #2000 rst_n = 1'b1;

    checking = 0;
    $display("checks = %0d", passed + failed);
    $display("conversions = %0d", conversions);
    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failed);
    $finish(0);
  end

  // A hung sequence must not run for ever, and prints no figures.
  initial begin
    #150ms;
    $display("FAIL: testbench not finished after 150 ms, %0d checks failed so far", failed);
    $fatal(1);
  end

endmodule
