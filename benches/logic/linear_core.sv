// Stand-in for the analog core whose raw code is floor(offset + gain x), x the input in LSB.
`timescale 1ns/1ps
module linear_core (
  input  real        vin,
  input  logic [9:0] dac,
  input  logic [2:0] rng,
  input  logic       track,
  input  logic       sel_lo,
  input  logic       sel_hi,
  input  logic       strobe,
  output logic       decision
);

  real vref    = 1.2;
  real vcal_lo = 0.15;                // 128 LSB
  real vcal_hi = 1.05;                // 896 LSB
  real gain    = 1.0;                 // raw codes per LSB
  real offset  = 0.5;                 // raw level at 0 V, so 0.5 puts every input mid-code

  real level;                         // raw level held since tracking ended

  // Each range capacitor in use adds 32 codes above the DAC word
  function automatic int raw_word();
    return dac + 32 * (rng[0] + rng[1] + rng[2]);
  endfunction

  always @(negedge track) begin
    real volts;
    volts = sel_lo ? vcal_lo : sel_hi ? vcal_hi : vin;
    level = offset + gain * volts * 1024.0 / vref;
  end

  always @(posedge strobe)
    decision <= level >= raw_word();

  initial decision = 1'b0;

endmodule
