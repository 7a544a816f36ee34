// Conversions of the modulator model through ut_ctrl, one for each line of a job file.
`timescale 1ns/1ps

module ut_model_tb;

  // DUT AND CLOCK

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic [2:0] osr = 3'd0;
  logic       bs;
  logic       pd, rst, valid, busy;
  logic [9:0] code;
  logic [1:0] frac;

  ut_ctrl dut (.*);
  ut_modulator model (
      .clk(clk),
      .rst(rst),
      .bs (bs)
  );

  always #500 clk = ~clk;

  // ONES COUNT
  // The model's own bits, counted where ut_ctrl counts them

  integer ones = 0;

  always @(negedge clk)
    if (pd) ones = 0;
    else if (!rst) ones += bs;

  // JOBS
  // Each line holds a temperature in C and an osr setting. Every conversion starts from sleep.

  string  jobs;
  integer file, count, setting, done;
  real    temperature;

  initial begin
    if (!$value$plusargs("jobs=%s", jobs)) $fatal(1, "no +jobs=FILE");
    file = $fopen(jobs, "r");
    if (file == 0) $fatal(1, "cannot open %s", jobs);

    #10 rst_n = 1'b0;
    en = 1'b0;
    #2000 rst_n = 1'b1;

    done = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %d\n", temperature, setting);
      if (count != 2) begin
        if ($feof(file)) break;
        $fatal(1, "garbled line %0d of %s", done + 1, jobs);
      end
      model.temperature_c = temperature;
      osr = setting[2:0];
      @(negedge clk);
      #200 en = 1'b1;
      fork
        @(posedge valid);
        begin
          #(1000 * (4096 + 16));
          $fatal(1, "no result at %0.2f C, osr %0d", temperature, setting);
        end
      join_any
      disable fork;
      #10 $display("conversion %0.3f %0d %0d %0d %0d", temperature, setting, code, frac, ones);
      @(negedge clk);
      #200 en = 1'b0;
      repeat (2) @(posedge clk);
      done++;
    end
    $fclose(file);
    $display("conversions = %0d", done);
    $finish(0);
  end

endmodule
