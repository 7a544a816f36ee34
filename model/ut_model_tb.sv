// Conversions of the modulator model through ut_ctrl, one for each line of a job file.
`timescale 1ns/1ps

module ut_model_tb;

  // DUT AND CLOCK

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic [2:0] osr = 3'd0;
  logic       mode = 1'b0;
  logic       bs;
  logic       pd, rst, valid, busy;
  logic       mode_held;
  logic [9:0] code;
  logic [1:0] frac;

  ut_ctrl dut (.*);
  ut_modulator model (
      .clk (clk),
      .rst (rst),
      .mode(mode_held),
      .bs  (bs)
  );

  always #500 clk = ~clk;

  // ONES COUNT
  // The model's own bits, counted where ut_ctrl counts them, from zero in each conversion's reset

  integer ones = 0;

  always @(negedge clk)
    if (pd || rst) ones = 0;
    else ones += bs;

  // JOBS
  // Each line holds a temperature in C, a supply in V, an osr setting, a mode, and 1 where the
  // conversion follows the one before in the same wake. A new wake starts from sleep. A following
  // conversion loads its osr and mode in the reset cycle after valid, as ut_ctrl runs back to back.

  string  jobs;
  integer file, count, setting, mode_setting, follows, done;
  real    temperature, supply;

  initial begin
    if (!$value$plusargs("jobs=%s", jobs)) $fatal(1, "no +jobs=FILE");
    file = $fopen(jobs, "r");
    if (file == 0) $fatal(1, "cannot open %s", jobs);

    #10 rst_n = 1'b0;
    en = 1'b0;
    #2000 rst_n = 1'b1;

    done = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f %d %d %d\n", temperature, supply, setting, mode_setting, follows);
      if (count != 5) begin
        if ($feof(file)) break;
        $fatal(1, "garbled line %0d of %s", done + 1, jobs);
      end
      if (follows && (!en || temperature != model.temperature_c || supply != model.vdd_v))
        $fatal(1, "line %0d of %s follows no conversion at the same temperature and supply", done + 1, jobs);
      if (!follows && en) begin
        @(negedge clk);
        #200 en = 1'b0;
        repeat (2) @(posedge clk);
      end
      osr  = setting[2:0];
      mode = mode_setting[0];
      if (!follows) begin
        model.temperature_c = temperature;
        model.vdd_v = supply;
        @(negedge clk);
        #200 en = 1'b1;
      end
      fork
        @(posedge valid);
        begin
          #(1000 * (4096 + 16));
          $fatal(1, "no result at %0.2f C, %0.3f V, osr %0d, mode %0d", temperature, supply, setting, mode_setting);
        end
      join_any
      disable fork;
      #10 $display("conversion %0.3f %0.4f %0d %0d %0d %0d %0d", temperature, supply, setting, mode_setting, code,
                   frac, ones);
      done++;
    end
    $fclose(file);
    $display("conversions = %0d", done);
    $finish(0);
  end

endmodule
