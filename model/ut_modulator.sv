// Real-number model of the Ulutherm first-order incremental modulator.
`timescale 1ns/1ps

module ut_modulator (
    input  logic clk,
    input  logic rst,
    output logic bs
);

  // CONSTANTS

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K
  localparam real ZERO_CELSIUS = 273.15;  // K
  localparam real DECISION_NS = 20.0;  // comparator output after the rising clk edge

  // FITTED PARAMETERS
  // Defaults are the fit of the typical corner at 1.8 V without mismatch, as in model/nominal.args.
  // Each takes a plusarg of its own name, so a whole fit is handed to one simulation.

  real t_ref = 300.15;  // K
  real vg0 = 1.11887;  // V, extrapolated VBE at 0 K
  real vbe_ref = 0.761861;  // V, VBE at t_ref
  real eta = 4.90359;  // curvature of VBE
  real rho = 1.16742;  // current ratio of the two branches
  real delta = -0.00164686;  // V, dVBE offset
  real alpha = 9.83493;  // Cdv/Cv
  real cu_over_cint = 0.0854159;  // Cv/Cint
  real e1 = -0.00100315;  // V, error of the alpha packet
  real e2 = -0.00154099;  // V, error of the VBE packet
  real gain_ref = 454.398;  // amplifier DC gain at t_ref
  real gain_tc = -1.20066;  // 1/K
  real beta0 = 0.482456;  // Cint/(Cint + Cdv + Cv + Cin), feedback factor in phi2 for bs = 0
  real beta1 = 0.482456;  // the same for bs = 1: Cdv and Cv both on vbe1
  real kappa = 0.0101150;  // share of the state that leaves Cint with each packet
  real threshold = 0.00901686;  // V, comparator threshold against the state

  // OPERATING POINT

  real temperature_c = 27.0;  // set by the testbench

  initial begin
    void'($value$plusargs("t_ref=%f", t_ref));
    void'($value$plusargs("vg0=%f", vg0));
    void'($value$plusargs("vbe_ref=%f", vbe_ref));
    void'($value$plusargs("eta=%f", eta));
    void'($value$plusargs("rho=%f", rho));
    void'($value$plusargs("delta=%f", delta));
    void'($value$plusargs("alpha=%f", alpha));
    void'($value$plusargs("cu_over_cint=%f", cu_over_cint));
    void'($value$plusargs("e1=%f", e1));
    void'($value$plusargs("e2=%f", e2));
    void'($value$plusargs("gain_ref=%f", gain_ref));
    void'($value$plusargs("gain_tc=%f", gain_tc));
    void'($value$plusargs("beta0=%f", beta0));
    void'($value$plusargs("beta1=%f", beta1));
    void'($value$plusargs("kappa=%f", kappa));
    void'($value$plusargs("threshold=%f", threshold));
  end

  // FRONT END

  function automatic real thermal_voltage(input real kelvin);
    return BOLTZMANN_OVER_Q * kelvin;
  endfunction

  function automatic real vbe(input real kelvin);
    return vg0 - (vg0 - vbe_ref) * kelvin / t_ref - eta * thermal_voltage(kelvin) * $ln(kelvin / t_ref);
  endfunction

  function automatic real dvbe(input real kelvin);
    return thermal_voltage(kelvin) * $ln(8.0 * rho) + delta;
  endfunction

  // CHARGE PACKETS
  // In volts on Cint: +alpha*Cu*(dVBE - e1) for bs = 0, -Cu*(VBE + e2) for bs = 1

  function automatic real packet(input logic bit_value, input real kelvin);
    if (bit_value) return -cu_over_cint * (vbe(kelvin) + e2);
    else return alpha * cu_over_cint * (dvbe(kelvin) - e1);
  endfunction

  // INTEGRATOR
  // With finite gain A, vg moves by -state/A in phi2, and the plates on driven nodes and the input
  // capacitance take their share of the state from Cint. beta is that packet's feedback factor.
  // vo also couples onto vg while S_az is open, so a share kappa of the state leaves Cint with
  // each packet:
  //   state' * (1 + 1/(A*beta)) = state * (1 + 1/A - kappa) + packet

  real state = 0.0;  // V, across Cint from the self-bias point

  function automatic real gain(input real kelvin);
    return gain_ref + gain_tc * (kelvin - t_ref);
  endfunction

  always @(negedge clk) begin
    real kelvin, amplifier;
    kelvin    = temperature_c + ZERO_CELSIUS;
    amplifier = gain(kelvin);
    if (rst) state = 0.0;
    else state = (state * (1.0 + 1.0 / amplifier - kappa) + packet(bs, kelvin)) / (1.0 + 1.0 / (amplifier * (bs ? beta1 : beta0)));
  end

  // COMPARATOR

  initial bs = 1'b0;

  always @(posedge clk) bs <= #(DECISION_NS) state > threshold;

endmodule
