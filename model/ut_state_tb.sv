// The modulator model's integrator states along a given bit sequence.
// The model's own comparator is overridden by the bits, so its states can be set against those of
// another run (the transistors') cycle by cycle, without a decision near the threshold making the
// two runs part. Each line of the bit file holds one bit; the model runs from reset at the
// temperature given, and after each falling clk edge the state is printed as vo - vg, the
// amplifier's output against its input, which is state * (1 + 1/A).
`timescale 1ns/1ps

module ut_state_tb;

  logic clk = 1'b0;
  logic rst = 1'b1;

  ut_modulator model (
      .clk(clk),
      .rst(rst),
      .bs ()
  );

  always #500 clk = ~clk;

  string  bits;
  integer file, count, bit_value, done;
  real    temperature, kelvin;

  initial begin
    if (!$value$plusargs("bits=%s", bits)) $fatal(1, "no +bits=FILE");
    if (!$value$plusargs("temp=%f", temperature)) $fatal(1, "no +temp=CELSIUS");
    model.temperature_c = temperature;
    kelvin = temperature + model.ZERO_CELSIUS;
    file = $fopen(bits, "r");
    if (file == 0) $fatal(1, "cannot open %s", bits);

    // Two falling edges in reset, then rst falls after a rising edge, as ut_ctrl releases it
    repeat (2) @(negedge clk);
    @(posedge clk);
    #20 rst = 1'b0;

    done = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%d\n", bit_value);
      if (count != 1) begin
        if ($feof(file)) break;
        $fatal(1, "garbled line %0d of %s", done + 1, bits);
      end
      force model.bs = bit_value[0];
      @(negedge clk);
      #1 $display("state %0d %.9e", done, model.state * (1.0 + 1.0 / model.gain(kelvin)));
      done++;
    end
    $fclose(file);
    $display("states = %0d", done);
    $finish(0);
  end

endmodule
