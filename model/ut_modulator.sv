// Real-number model of the Ulutherm first-order incremental modulator.
`timescale 1ns/1ps

module ut_modulator (
    input  logic clk,
    input  logic rst,
    input  logic mode,  // 0 temperature, 1 supply
    output logic bs
);

  // CONSTANTS

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K
  localparam real ZERO_CELSIUS = 273.15;  // K
  localparam real REFERENCE_SUPPLY = 1.8;  // V, supply of the temperature law
  localparam real DECISION_NS = 20.0;  // comparator output after the rising clk edge

  // FITTED PARAMETERS
  // Defaults are the fit of the typical corner at 1.8 V without mismatch, as in model/nominal.args.
  // Each takes a plusarg of its own name, so a whole fit is handed to one simulation.

  real t_ref = 300.15;  // K
  real vg0 = 1.11886;  // V, extrapolated VBE at 0 K
  real vbe_ref = 0.761861;  // V, VBE at t_ref
  real eta = 4.90387;  // curvature of VBE
  real rho = 1.1674;  // current ratio of the two branches
  real delta = -0.0016464;  // V, dVBE offset
  real n_supply = 1.04352;  // emission coefficient against the branch headroom
  real rs_over_r = 0.00194203;  // series resistance of one pnp unit over the bias resistor, at t_ref
  real alpha = 9.97413;  // Cdv/Cv
  real cu_over_cint = 0.0848788;  // Cv/Cint
  real e1 = -0.000174975;  // V, error of the alpha packet
  real e2 = 0.00545718;  // V, error of the VBE packet
  real cu_over_cint_s = 0.0403647;  // Cs/(Cint + Cint_s), gain of both supply-mode packets
  real e_supply = 0.00519922;  // V, error of the supply packet
  real e_reference = -0.00319321;  // V, error of the reference packet
  real e_cycle_tc = 7.06831e-05;  // V/K, charge of every supply-mode cycle against temperature, on both packets
  real gain_ref = 454.398;  // amplifier DC gain at t_ref
  real gain_tc = -1.20066;  // 1/K
  real beta0 = 0.462185;  // Cint/(Cint + Cdv + Cv + Cs + Cin), feedback factor in phi2 for bs = 0
  real beta1 = 0.462185;  // the same for bs = 1: Cdv and Cv both on vbe1
  real beta_s = 0.652174;  // (Cint + Cint_s)/(Cint + Cint_s + Cdv + Cv + Cs + Cin), supply mode
  real kappa = 0.0105389;  // vo's coupling onto vg in phi2, as a share of the state on Cint
  real kappa_s = 0.00483032;  // the same on Cint and Cint_s
  real threshold = 1.04258e-07;  // V, comparator threshold against the state

  // OPERATING POINT

  real temperature_c = 27.0;  // set by the testbench
  real vdd_v = 1.8;  // V, set by the testbench

  initial begin
    void'($value$plusargs("t_ref=%f", t_ref));
    void'($value$plusargs("vg0=%f", vg0));
    void'($value$plusargs("vbe_ref=%f", vbe_ref));
    void'($value$plusargs("eta=%f", eta));
    void'($value$plusargs("rho=%f", rho));
    void'($value$plusargs("delta=%f", delta));
    void'($value$plusargs("n_supply=%f", n_supply));
    void'($value$plusargs("rs_over_r=%f", rs_over_r));
    void'($value$plusargs("alpha=%f", alpha));
    void'($value$plusargs("cu_over_cint=%f", cu_over_cint));
    void'($value$plusargs("e1=%f", e1));
    void'($value$plusargs("e2=%f", e2));
    void'($value$plusargs("cu_over_cint_s=%f", cu_over_cint_s));
    void'($value$plusargs("e_supply=%f", e_supply));
    void'($value$plusargs("e_reference=%f", e_reference));
    void'($value$plusargs("e_cycle_tc=%f", e_cycle_tc));
    void'($value$plusargs("gain_ref=%f", gain_ref));
    void'($value$plusargs("gain_tc=%f", gain_tc));
    void'($value$plusargs("beta0=%f", beta0));
    void'($value$plusargs("beta1=%f", beta1));
    void'($value$plusargs("beta_s=%f", beta_s));
    void'($value$plusargs("kappa=%f", kappa));
    void'($value$plusargs("kappa_s=%f", kappa_s));
    void'($value$plusargs("threshold=%f", threshold));
  end

  // FRONT END
  // At the reference supply VBE and dVBE follow the temperature law. Away from it each branch's
  // current follows its headroom h = vdd - VBE across the bias resistor, and each pnp unit adds a
  // series drop:
  //   VBE(T, vdd) = VBE(T) + n_supply*VT*ln(h/h_ref) + rs_over_r*(T/t_ref)^2*(h - h_ref)/units
  // with h_ref the headroom at the reference supply, for vbe1 (one unit) and vbe8 (eight units).

  function automatic real thermal_voltage(input real kelvin);
    return BOLTZMANN_OVER_Q * kelvin;
  endfunction

  function automatic real vbe_reference(input real kelvin);
    return vg0 - (vg0 - vbe_ref) * kelvin / t_ref - eta * thermal_voltage(kelvin) * $ln(kelvin / t_ref);
  endfunction

  function automatic real dvbe_reference(input real kelvin);
    return thermal_voltage(kelvin) * $ln(8.0 * rho) + delta;
  endfunction

  // VBE sits on both sides of the supply law, so it is solved by iteration. Each step cuts the
  // error about 30 times.
  function automatic real branch_vbe(input real kelvin, input real supply, input real reference, input real units);
    real headroom_ref, series, value;
    headroom_ref = REFERENCE_SUPPLY - reference;
    series = rs_over_r * (kelvin / t_ref) ** 2 / units;
    value = reference;
    repeat (6)
      value = reference + n_supply * thermal_voltage(kelvin) * $ln((supply - value) / headroom_ref)
            + series * (supply - value - headroom_ref);
    return value;
  endfunction

  function automatic real vbe(input real kelvin, input real supply);
    return branch_vbe(kelvin, supply, vbe_reference(kelvin), 1.0);
  endfunction

  function automatic real dvbe(input real kelvin, input real supply);
    return vbe(kelvin, supply) - branch_vbe(kelvin, supply, vbe_reference(kelvin) - dvbe_reference(kelvin), 8.0);
  endfunction

  // CHARGE PACKETS
  // In volts on the integrating capacitance:
  //   temperature mode  +alpha*Cu*(dVBE - e1) for bs = 0, -Cu*(VBE + e2) for bs = 1
  //   supply mode       +Cu_s*(VREF + e_reference + drift) for bs = 0, -Cu_s*(vdd + e_supply - drift) for bs = 1
  // with VREF = VBE + alpha*dVBE and drift = e_cycle_tc*(T - t_ref), a charge that every supply-mode
  // cycle adds whatever bs is

  function automatic real packet(input logic bit_value, input logic supply_mode, input real kelvin, input real vbe_v,
                                 input real dvbe_v, input real supply);
    real drift;
    drift = e_cycle_tc * (kelvin - t_ref);
    if (supply_mode) begin
      if (bit_value) return -cu_over_cint_s * (supply + e_supply - drift);
      else return cu_over_cint_s * (vbe_v + alpha * dvbe_v + e_reference + drift);
    end
    if (bit_value) return -cu_over_cint * (vbe_v + e2);
    else return alpha * cu_over_cint * (dvbe_v - e1);
  endfunction

  function automatic real feedback(input logic bit_value, input logic supply_mode);
    if (supply_mode) return beta_s;
    return bit_value ? beta1 : beta0;
  endfunction

  // INTEGRATOR
  // With finite gain A, vg moves by -state/A in phi2, and the plates on driven nodes and the input
  // capacitance take their share of the state from the integrating capacitance. beta is that
  // packet's feedback factor:
  // vo also couples onto vg while S_az is open, so when S_o joins vo to Cint a share kappa of the state
  // leaves Cint:
  //   state' * (1 + 1/(A*beta)) = state * (1 + 1/A - kappa) + packet

  real state = 0.0;  // V, across Cint from the self-bias point

  function automatic real gain(input real kelvin);
    return gain_ref + gain_tc * (kelvin - t_ref);
  endfunction

  // The front end is solved again only when the testbench moves the temperature or the supply,
  // because the supply law's iteration takes longer than all the rest of a cycle.
  real solved_c, solved_vdd, vbe_now, dvbe_now;
  logic solved = 1'b0;

  always @(negedge clk) begin
    real kelvin, amplifier;
    kelvin = temperature_c + ZERO_CELSIUS;
    if (!solved || temperature_c != solved_c || vdd_v != solved_vdd) begin
      vbe_now    = vbe(kelvin, vdd_v);
      dvbe_now   = dvbe(kelvin, vdd_v);
      solved_c   = temperature_c;
      solved_vdd = vdd_v;
      solved     = 1'b1;
    end
    amplifier = gain(kelvin);
    if (rst) state = 0.0;
    else
      state = (state * (1.0 + 1.0 / amplifier - (mode ? kappa_s : kappa)) + packet(bs, mode, kelvin, vbe_now, dvbe_now, vdd_v))
            / (1.0 + 1.0 / (amplifier * feedback(bs, mode)));
  end

  // COMPARATOR

  initial bs = 1'b0;

  always @(posedge clk) bs <= #(DECISION_NS) state > threshold;

endmodule
