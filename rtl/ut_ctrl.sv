// Conversion control and decimation counter of the Ulutherm temperature sensor.
`timescale 1ns/1ps

module ut_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] osr,
    input  logic       bs,
    output logic       pd,
    output logic       rst,
    output logic [9:0] code,
    output logic [1:0] frac,
    output logic       valid,
    output logic       busy
);

  // POWER-DOWN GATE AND CLOCK GATE

  // pd must follow en and rst_n without a clock, because the analog blocks
  // wake on the en edge itself. It also clears every flop of the sequencer.
  logic gclk;

  sky130_fd_sc_hd__nand2_1 u_pd_gate (
      .A(en),
      .B(rst_n),
      .Y(pd)
  );

  // Nothing else may load clk ahead of this cell, which is then the only
  // cell that toggles in sleep.
  sky130_fd_sc_hd__dlclkp_1 u_clock_gate (
      .CLK (clk),
      .GATE(en),
      .GCLK(gclk)
  );

  // RESET SYNCHRONISER

  logic [1:0] sync;

  always_ff @(posedge gclk or posedge pd)
    if (pd) sync <= '0;
    else sync <= {sync[0], 1'b1};

  assign busy = sync[1];

  // CONVERSION LENGTH

  // osr is loaded on every falling edge while rst is high, and held while
  // the conversion runs, so a conversion never changes length. The last
  // falling edge before rst is released sets N.
  logic [ 2:0] setting;
  logic [ 2:0] shift;  // log2(N / 128)
  logic [12:0] step;  // 4096 / N

  always_ff @(negedge gclk or posedge pd)
    if (pd) setting <= '0;
    else if (rst) setting <= osr;

  assign shift = (setting > 3'd5) ? 3'd5 : setting;
  assign step  = 13'd32 >> shift;

  // CYCLE AND ONES COUNTERS

  // Both count on the falling clk edge, where the sampler moves a packet and
  // the comparator decision has settled. Each count advances by 4096 / N, so
  // a conversion ends when the cycle count reaches 4096 whatever N is, and
  // the ones count is already in units of 1/4096 of full scale.
  logic [12:0] cycles;
  logic [12:0] ones;

  always_ff @(negedge gclk or posedge pd)
    if (pd) begin
      cycles <= '0;
      ones   <= '0;
    end else if (rst) begin
      cycles <= '0;
      ones   <= '0;
    end else begin
      cycles <= cycles + step;
      if (bs) ones <= ones + step;
    end

  // SEQUENCER

  // rst stays high for three cycles after the synchroniser releases, while
  // the integrator settles in reset. valid clears with en, without a clock
  // edge, because a system that sleeps as soon as valid rises must not find
  // it still high at the next wake.
  logic [1:0] wake;
  logic       running;
  logic       done;

  assign running = &wake;
  assign done    = !rst && cycles[12];

  always_ff @(posedge gclk or posedge pd)
    if (pd) begin
      wake  <= '0;
      rst   <= 1'b1;
      valid <= 1'b0;
    end else if (busy) begin
      valid <= done;
      if (!running) begin
        wake <= wake + 2'd1;
        rst  <= wake != 2'd2;
      end else begin
        rst <= done;
      end
    end

  // RESULT

  // An all-ones conversion reads 4096 and is saturated to full scale. The
  // result survives sleep and is cleared by rst_n alone.
  logic [11:0] result;

  assign result = ones[12] ? 12'hfff : ones[11:0];

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {code, frac} <= '0;
    else if (done) {code, frac} <= result;

endmodule
