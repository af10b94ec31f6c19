# tupwin datasheet

tupwin is a 10-bit SAR ADC on SKY130 for the digitally controlled buck regulator of a wearable chip. It
converts 0 to 1.2 V from the regulator's sense node over the full range, or in a window of about ±25 LSB
around a set-point at a higher rate, which is what the regulator loop needs once it has settled. We
sample the input on the top plate of a split MIM DAC through a bootstrapped NMOS switch and compare it
with VCMP, three quarters of VREF, in a two-stage preamplifier followed by a StrongARM latch. Three
range capacitors extend the raw code space to 0 to 1119, and a redundant sub-binary search runs in a
controller on DVDD, synthesised and routed through the stock OpenROAD flow. A start-up calibration converts two reference levels and corrects every
code in logic, so the LSB is VREF/1024 wherever the set-point sits. The DAC array and its drivers are
drawn and extracted, and the other blocks are schematics.

![The drawn DAC array with its drivers (drawn layout, make layout_plot)](cdac_array.png)

## Pins

| Pin | Direction | Function | Levels |
|---|---|---|---|
| AVDD | supply | analog core | 1.71 to 1.89 V |
| DVDD | supply | controller | 1.8 V |
| VSS | supply | ground of both | 0 V |
| VREF | input | reference of the DAC drivers and of VCMP | 1.2 V |
| IBIAS | input | bias current, sourced from AVDD into the pin | 10 uA |
| VIN | input | sense node, through its 2 kohm source | 0 to 1.2 V |
| VCAL_LO | input | low calibration level, through 2 kohm | VREF/8 |
| VCAL_HI | input | high calibration level, through 2 kohm | 7 VREF/8 |
| clk | input | conversion clock | DVDD CMOS, 32 MHz |
| rst_n | input | asynchronous reset, active low | DVDD CMOS |
| setpoint[9:0] | input | window centre in code LSB, taken at the start of each conversion | DVDD CMOS |
| mode | input | 1 for a window conversion, 0 for full range, taken at the start of each conversion | DVDD CMOS |
| navg[2:0] | input | N = 2^navg conversions of each calibration level, taken during the wait after reset | DVDD CMOS |
| code[9:0] | output | corrected code, held from `done` until the next result | DVDD CMOS |
| done | output | high for one cycle per conversion, never before `cal_done` | DVDD CMOS |
| cal_done | output | calibration finished and passed its range check | DVDD CMOS |
| over | output | the search ended at the edge of its reach, or the code was clamped at 0 or 1023 | DVDD CMOS |
| pd | input | power-down, taken at the end of a conversion | DVDD CMOS |
| cal_req | input | a rising edge starts a background recalibration | DVDD CMOS |
| fallback | input | 1 for full-range conversions after a window code that set `over`, until the input is back within reach | DVDD CMOS |
| full | output | the code with this `done` came from a full-range conversion | DVDD CMOS |
| code_fine[13:0] | output | 16 (raw - cOS) / (1 + cG), truncated, clamped with `code` | DVDD CMOS |
| window_error[9:0] | output | signed, 16 (raw - D0) / (1 + cG) in window mode, 0 in full range | DVDD CMOS |

The ideal code is round(1024 VIN / VREF), so code 0 is 0 V and one LSB is 1.17 mV at VREF = 1.2 V.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 1.71 | 1.8 | 1.89 | V |
| DVDD | | 1.8 | | V |
| VREF | | 1.2 | | V |
| IBIAS | | 10 | | uA |
| Temperature | -20 | | 85 | C |
| Clock frequency | | 32 | | MHz |
| Clock edges (10 to 90%) | | 0.2 | | ns |
| VIN, VCAL_LO, VCAL_HI | 0 | | 1.2 | V |
| Source resistance of VIN, VCAL_LO and VCAL_HI | | 2 | | kohm |

Every figure of this datasheet was simulated at these conditions, with VREF fed through 10 ohm and the
converter's digital outputs driving the core with 200 ps edges. The rows hold with VREF from a source of
at most 10 ohm and no decoupling added inside the core. The converter rows were also run once at each
corner with VREF through 50 ohm (`make vref-source`, recorded in `vref_source.md` beside this
datasheet). There every converter row held at every corner: offsets within 0.13 LSB, window codes within
1.3 LSB, VCMP at the window decisions within 46 uV and at least 24.8 raw codes to spare. Only the model's
agreement read 2 LSB at tt and ss_cold, where the model's N = 1 calibration read one raw code more on
VCAL_HI while its raw codes stayed within one code of the transistors'. The three corners are tt (27 C, AVDD
1.8 V), ss_cold (ss, -20 C, 1.71 V, high resistors and capacitors) and ff_hot (ff, 85 C, 1.89 V, low
resistors and capacitors). DVDD and VREF stay at their typical values at every corner.

Limits of use:

- In window mode the code is valid only while VIN lies within the window's reach of the set-point's
  voltage, VREF / 1024 times the set-point. The search reaches 26 raw codes above and 27 below the
  set-point's raw code, which is about +24 and -25 LSB after correction at tt (see the window transfer
  below). Beyond that the code stays at the edge of the reach and `over` is set, so the regulator loop
  should return to a full-range conversion.
- In window mode the top plate starts at about VCMP + (VIN - V(set-point)), so |VIN - V(set-point)| must
  stay within 0.8 V to keep the top plate inside the rails, even when the code is not wanted.
- VIN, VCAL_LO and VCAL_HI must stay within 0 to 1.2 V. Every device of the sample switch and the range
  switches is shown within its rating over that range by `switch_stress`. Below ground the input mux
  junctions see more than their 1.95 V rating at 1.89 V.
- navg values above 4 act as 4.
- `rst_n` may fall at any time, but must rise in step with `clk`, from a reset synchroniser outside the
  IP. The flow times its release like the other inputs, 10 ns after the rising edge at most.

## Conversion timing

After `cal_done` the converter runs conversions back to back, and each starts on the rising edge that ends
the previous one. Tracking starts on that edge and ends on the falling edge of cycle 2, so the input is
tracked for 2.5 cycles (78 ns) less about 1 ns, because the sample switch closes only after the
comparator's isolation switch has opened. The input is sampled at the end of tracking. `code`, `over` and
a one-cycle `done` follow one cycle after the conversion's last edge.

| Mode | Cycles | Conversion time | Rate at 32 MHz | Sampling instant to `done` |
|---|---|---|---|---|
| full range (`mode` = 0) | 15 | 469 ns | 2.13 MS/s | 13.5 cycles, 422 ns |
| window (`mode` = 1) | 9 | 281 ns | 3.56 MS/s | 7.5 cycles, 234 ns |

`over` is set with a code whose search ended at the edge of its reach (26 raw codes above or 27 below the
start in window mode, 558 above or 559 below in full range), or whose corrected value was clamped at 0 or
1023.

## Calibration

Calibration starts after reset. The controller waits 32 cycles after `rst_n` rises, so that VCMP and the
bias settle, and takes `navg` during that wait. It then converts VCAL_LO N times and VCAL_HI N times over
the full range, with N = 2^min(navg, 4), and divides the two sums into the gain G and its inverse in two
restoring dividers. The division takes 21 cycles: one to start the dividers, one for each of the 18
quotient bits of G, and one to end calibration. The divider of 1/G takes two of its 32 bits a cycle and
is ready first. `cal_done` rises on the (53 + 30 N)th rising clock edge after
`rst_n` rises, and the first conversion starts on the same edge.

| navg | N | Cycles from `rst_n` to `cal_done` | Time at 32 MHz (us) |
|---|---|---|---|
| 0 | 1 | 83 | 2.59 |
| 1 | 2 | 113 | 3.53 |
| 2 | 4 | 173 | 5.41 |
| 3 | 8 | 293 | 9.16 |
| 4 to 7 | 16 | 533 | 16.66 |

The counts were checked by running the controller in the model testbench at navg 0 to 7, where
`cal_done` rose on exactly these edges. `cal_done` rises only when G lies within 0.9 to 1.2 and the mean
raw code of VCAL_LO (m_lo) within 128 G ± 96. Otherwise it stays low and calibration repeats at once,
without the wait. Every code is then exactly round(128 + (raw - m_lo) / G), with G = (S_hi - S_lo) / (768 N)
and m_lo = S_lo / N from the two sums, clamped to 0 to 1023. The controller holds 1/G with 30 fractional
bits and adds 2^-15 of a `code_fine` step before each floor, which leaves every floor and rounding exact
for any sums that pass the range check. The offset after calibration, judged at N = 1 on transistors and
at N = 16 on the model, is in the table below.

## Modes for the regulator loop

**Fine outputs.** `code_fine` is floor(16 (128 + (raw - m_lo) / G)), so it steps once per raw code, about
15.5 counts, wherever the set-point sits. `code` is (`code_fine` + 8) >> 4, which is the rounding above,
so the two never disagree. `code_fine` is 0 where `code` clamps at 0 and 16368 where it clamps at 1023.
`window_error` is floor(16 (raw - D0) / G), where D0 is the raw code that the set-point maps to, so it is
exactly zero at D0 for every set-point and the loop's zero-error bin is one raw code wide (about
0.97 LSB). Negative values round towards minus infinity, and the output is 0 in full range. Both are
valid with `done`.

**Power-down.** `pd` is taken on the edge that ends a conversion. That conversion finishes with its
`done`, the correction is kept, `core_pd` goes to the analog core two cycles later and the controller
stops its own clock at the port. In power-down the core turns off every current that the replica bias
sets, cuts the VCMP divider from VREF at its top and the reset-level divider at its foot, steers IBIAS
into its diode, opens the sample switch by its normal sequence and holds `top` and `cmp_in` at the reset
level through the isolation and reset switches. Every other node sits at a rail or is held by a switch.
After `pd` falls the controller waits 32 cycles for the bias and VCMP and converts again with the old
correction, so the first `done` comes about 1.36 us after `pd` falls. A power-down during start-up
calibration restarts calibration after the wait. The system must stop the clock and the IBIAS source in
power-down; the standby power with either left running is given in the table below.

**Background recalibration.** A rising edge of `cal_req` after `cal_done` is taken at the end of the
conversion in flight. From then on every 8th conversion is a full-range calibration conversion, VCAL_LO N
times and then VCAL_HI N times, with N from `navg` at the request, into sums of their own. The division
takes 21 cycles after the last slot, and if G and m_lo pass the range check they replace the old
correction together on the edge that ends cycle 0 of the next conversion, so no code is corrected with a
mix of old and new values. A failed check keeps the old correction. `cal_done` stays high, and `done`
skips only the calibration slots. A second rising edge during a recalibration is ignored. A power-down
during a recalibration discards its sums, and the recalibration starts again after the wake-up.

**Fallback.** With `fallback` high, a window code that sets `over` is followed by full-range
conversions until a full-range raw code lies within the window's reach of D0 (27 below to 26 above), and
window conversions then resume while `mode` is 1. `full` marks every code that a full-range conversion
made.

## Characteristics

Every row of the specification and every row of the project's own is listed at the three corners, with
the range over the fixed mismatch seeds where the row has samples. The source names what was simulated:
the real-number model with parameters from block runs (model), the extracted DAC array with the other
blocks as schematics (the converter testbenches, and the block testbenches that hold the array), the
schematic alone (the other block testbenches), the routed netlist of the controller, or the controller's
RTL in Icarus (the reset test also on the routed netlist). Noise is an estimate from .noise. A row's verdict is the one signoff printed for the run.
signoff adds "on the schematic" to every verdict of this configuration because only the DAC array has a
layout.

<!-- figures: generated by doc/datasheet_table.tcl from build/signoff/tupwin at 95ac2e3; do not edit -->
Figures of the signoff run in `build/signoff/tupwin` (`make test` on a clean clone), on commit 95ac2e3.

Specification rows:

| Row | What | Limit | tt | ss_cold | ff_hot | Source | Verdict |
|---|---|---|---|---|---|---|---|
| `offset_after_calibration` | mean error of the window codes after calibration at N = 1, transistors with the extracted DAC | at least -2, at most 2 LSB | 0.63 | -0.07 | -0.07 | extracted cdac_array, schematic blocks | met on the schematic |
| `offset_after_calibration_mismatch` | the same offset with fixed-seed mismatch, typical corner | at least -2, at most 2 LSB | -0.37 to 0.43 (5 samples) |  |  | extracted cdac_array, schematic blocks | met on the schematic |
| `window_codes` | worst error of 8 window codes within 20 LSB of their set-points, transistors | at most 2 LSB | 1 | 1.3 | 0.4 | extracted cdac_array, schematic blocks | met on the schematic |
| `window_codes_mismatch` | the same window codes with fixed-seed mismatch, typical corner | at most 2 LSB | 1 (5 samples) |  |  | extracted cdac_array, schematic blocks | met on the schematic |
| `full_range_codes` | worst error of 8 full-range codes after calibration, transistors | at most 2 LSB | 1 |  |  | extracted cdac_array, schematic blocks | met on the schematic |
| `model_agreement` | largest difference between model and transistor window codes for the same inputs | at most 1 LSB | 1 | 1 | 1 | extracted cdac_array, schematic blocks | met on the schematic |
| `comparator_offset_sigma` | comparator offset before calibration, schematic mismatch run | at most 5 mV | 2.428 (sigma of 30 samples) |  |  | schematic | met on the schematic |
| `decision_time` | strobe to decision at 0.6 mV overdrive, schematic comparator loaded by the extracted DAC | at most 6 ns |  | 0.6899 |  | extracted cdac_array, schematic blocks | met on the schematic |
| `preamp_noise` | preamplifier input-referred rms noise, an estimate from .noise | at most 350 uV | 241.5 | 207 | 290.9 | schematic | met on the schematic |
| `preamp_offset_sigma` | preamplifier offset, schematic mismatch run | at most 3 mV | 2.215 (sigma of 30 samples) |  |  | schematic | met on the schematic (stretch) |
| `bias_stability` | phase margin of the replica bias loop | at least 60 deg | 82.38 | 81.91 | 83.38 | schematic | met on the schematic |
| `bias_startup` | replica bias settled within 1% after AVDD reaches its corner value | at most 2 us | 0.08001 | 0.1358 | 0.05099 | schematic | met on the schematic |
| `dnl_model` | worst raw-code DNL over 20 seeds, model | at most 0.6 LSB | 0.3166 | 0.2949 | 0.3383 | model | met on the schematic |
| `offset_model` | worst absolute offset after calibration at N = 16 over 20 seeds, model with noise | at most 2 LSB | 0.43 | 0.43 | 0.43 | model | met on the schematic |
| `enob_model` | ENOB at 100 kHz, model | at least 9 bit | 9.208 | 9.303 | 9.156 | model | met on the schematic (stretch) |
| `power` | AVDD and DVDD together, full-range conversions | at most 500 uW | 402.9 |  |  | extracted cdac_array, schematic blocks | met on the schematic |
| `logic_bench` | failed checks of the self-checking bench around the model | at most 0 | 0 |  |  | Icarus, RTL (reset test also on the routed netlist) | met |
| `logic_reset` | outputs still unknown after reset | at most 0 | 0 |  |  | Icarus, RTL (reset test also on the routed netlist) | met |
| `flow_setup_slack` | worst setup slack of the routed controller at the slow and fast corners | at least 0 ns | 1.437 |  |  | routed netlist | met |
| `flow_hold_slack` | worst hold slack of the routed controller at the slow and fast corners | at least 0 ns | 0.1821 |  |  | routed netlist | met |
| `flow_route` | violations left by the detailed router | at most 0 | 0 |  |  | routed netlist | met |
| `offset_raw` | offset before calibration, cOS / (1 + cG), transistors with the extracted DAC; the specification asks only that it be reported | no limit LSB | 27.55 | 32.04 | 24.05 | extracted cdac_array, schematic blocks | measured on the schematic (stretch) |

The project's own rows:

| Row | What | Limit | tt | ss_cold | ff_hot | Source | Verdict |
|---|---|---|---|---|---|---|---|
| `standby_total` | AVDD, VREF and DVDD together with pd high and the clock and the IBIAS source stopped, transistors and the routed controller | at most 2 uW | 0.2845 |  |  | extracted cdac_array, schematic blocks | met on the schematic |
| `standby_total_corners` | the same standby power, printed at every corner | no limit uW | 0.2845 | 0.2177 | 75.45 | extracted cdac_array, schematic blocks | measured on the schematic (stretch) |
| `standby_total_clock_running` | standby power with the clock left running at the port | no limit uW | 1.145 | 1.041 | 76.45 | extracted cdac_array, schematic blocks | measured on the schematic (stretch) |
| `standby_total_ibias_on` | standby power with the IBIAS source left on, its 10 uA into the IBIAS diode | no limit uW | 18.37 | 17.56 | 94.35 | extracted cdac_array, schematic blocks | measured on the schematic (stretch) |
| `wake_code` | error of the first window code after pd falls, from the power-down state with the old correction | at most 2 LSB | 1.4 | 0.4 | 0.6 | extracted cdac_array, schematic blocks | met on the schematic |
| `wake_time` | pd falling to the done of that first window code | at most 2 us | 1.36 | 1.359 | 1.36 | extracted cdac_array, schematic blocks | met on the schematic |
| `dvdd_power` | DVDD of the routed controller with its clock tree and parasitics over the full-range inputs, OpenSTA with gate-level activity | at most 180 uW | 239 |  |  | extracted cdac_array, schematic blocks | missed on the schematic |
| `dvdd_power_window` | the same DVDD over a stream of the window cases | no limit uW | 385 |  |  | extracted cdac_array, schematic blocks | measured on the schematic (stretch) |
| `recal_window_codes` | worst window-code error through a background recalibration and its swap, calibration slots in the stream | at most 2 LSB |  | 0.7 |  | extracted cdac_array, schematic blocks | met on the schematic |
| `recal_vcmp_at_window_decisions` | worst VCMP deviation at the strobes of window decisions 2 to 6 through the recalibration, conversions after a calibration slot included (0.1 LSB) | at most 117 uV |  | 22.45 |  | extracted cdac_array, schematic blocks | met on the schematic |
| `recal_swap` | background recalibrations that replaced the correction within the run | at least 1 swaps |  | 1 |  | extracted cdac_array, schematic blocks | met on the schematic |
| `fallback_codes` | worst error of the codes of a window stream whose input steps 60 LSB away and back, fallback on, the over code left out | at most 2 LSB | 1 |  |  | extracted cdac_array, schematic blocks | met on the schematic |
| `fallback_full_codes` | full-range codes that followed the window code that set over | at least 1 codes | 3 |  |  | extracted cdac_array, schematic blocks | met on the schematic |
| `fallback_resumed` | window conversions resumed once a full-range code landed within the window's reach | at least 1 | 1 |  |  | extracted cdac_array, schematic blocks | met on the schematic |
| `logic_rounding` | code, code_fine and window_error of the rounding case that differ from their exact values, computed in integers from the controller's calibration sums | at most 0 | 0 |  |  | Icarus, RTL (reset test also on the routed netlist) | met |
| `vcmp_settle` | VCMP within 0.1 LSB of its final value inside the 32-cycle wait after rst_n | at most 1 us | 0.2803 | 0.3937 | 0.1806 | schematic | met on the schematic |
| `bias_settle_fine` | replica bias within 0.1% inside the 32-cycle wait after rst_n | at most 1 us | 0.1264 | 0.1879 | 0.0959 | schematic | met on the schematic |
| `startup_offset` | offset after calibration at N = 1 when AVDD, VREF and IBIAS rise from zero with rst_n | at least -2, at most 2 LSB | 0.63 | -0.07 | -0.07 | extracted cdac_array, schematic blocks | met on the schematic |
| `startup_window_codes` | worst window-code error in the same run from zero supplies | at most 2 LSB | 1 | 1.3 | 0.4 | extracted cdac_array, schematic blocks | met on the schematic |
| `vcmp_at_window_decisions` | worst VCMP deviation from its settled value at the strobes of window decisions 2 to 6, which have no redundancy (0.1 LSB) | at most 117 uV | 19 | 33 | 25 | extracted cdac_array, schematic blocks | met on the schematic |
| `offset_after_calibration_mismatch_slow` | offset after calibration at N = 1 with fixed-seed mismatch, slow corner | at least -2, at most 2 LSB |  | -0.07 to 0.23 (5 samples) |  | extracted cdac_array, schematic blocks | met on the schematic |
| `window_codes_mismatch_slow` | worst window-code error with fixed-seed mismatch, slow corner | at most 2 LSB |  | 1 to 1.4 (5 samples) |  | extracted cdac_array, schematic blocks | met on the schematic |
| `raw_headroom` | raw codes to spare below 0 V and above VREF after calibration, so that offsets up to 20 codes never clip | at least 20 codes | 28.33 | 32.83 | 24.83 | extracted cdac_array, schematic blocks | met on the schematic |
| `tracking_path` | 2 kohm source, input mux and sample switch, worst over VIN from 0 to 1.2 V | at most 3100 ohm | 2438 | 2570 | 2399 | extracted cdac_array, schematic blocks | met on the schematic |
| `tracking_settling` | residue of a 0 to 1.2 V input step after 78 ns of tracking | at most 0.1 LSB | 0.04352 | 0.09131 | 0.02219 | extracted cdac_array, schematic blocks | met on the schematic |
| `sampling_linearity` | peak-to-peak INL of the charge sampled on top, DAC words near the comparison level, no comparator | at most 0.6 LSB | 0.4626 | 0.3654 | 0.4382 | extracted cdac_array, schematic blocks | met on the schematic |
| `switch_terminal_stress` | worst voltage between two terminals of any 1.8 V device of sample_switch and cdac_switches over both track edges and both connect edges, VIN = 1.2 V | at most 1.95 V | 1.861 | 1.855 | 1.944 | extracted cdac_array, schematic blocks | met on the schematic |
| `switch_thick_stress` | the same for the 5 V thick-oxide devices of the bootstrap, which hold the gate above AVDD | at most 5.5 V | 2.98 | 2.886 | 3.063 | extracted cdac_array, schematic blocks | met on the schematic |
| `dnl_model_nominal` | worst raw-code DNL of the model with nominal parameters, from the transition search | at most 0.6 LSB | 0.1558 | 0.1346 | 0.1769 | extracted cdac_array, schematic blocks | met on the schematic |
| `fine_dnl_model` | worst DNL of code_fine against the input over 20 seeds: each raw code's width in the endpoint LSB less the step of code_fine across it | at most 0.6 LSB | 0.3357 | 0.2893 | 0.3599 | model | met on the schematic |
| `code_dnl_model` | worst DNL of the 10-bit code over 20 seeds, which keeps double-width codes where two raw codes round to one code | no limit LSB | 1.093 | 1.088 | 1.111 | model | measured on the schematic (stretch) |
| `drift_offset_model` | worst absolute offset at N = 16 over 20 seeds, calibrated at -20 C and converting at 85 C and the reverse, at the corner's process and supply, model with noise | at most 2 LSB | 0.83 | 0.83 | 0.93 | extracted cdac_array, schematic blocks | met on the schematic |
| `drift_recal_offset_model` | the same offset after a background recalibration at the second temperature | no limit LSB | 0.33 | 0.33 | 0.43 | extracted cdac_array, schematic blocks | measured on the schematic (stretch) |
| `model_agreement_raw` | largest difference between model and transistor raw codes of the window cases | no limit codes | 1 | 1 | 1 | extracted cdac_array, schematic blocks | measured on the schematic (stretch) |
| `model_agreement_shared` | largest difference between model and transistor window codes, both raw codes corrected with the transistor's calibration | no limit LSB | 1 | 1 | 1 | extracted cdac_array, schematic blocks | measured on the schematic (stretch) |
| `wake_bias_settle` | replica bias within 0.1% of its level before power-down inside the 32-cycle wait after pd falls | at most 1 us | 0.376 | 0.3757 | 0.3465 | schematic | met on the schematic |
| `wake_vcmp_settle` | VCMP within 0.1 LSB of its level before power-down inside the 32-cycle wait after pd falls | at most 1 us | 0.4445 | 0.5575 | 0.4342 | schematic | met on the schematic |
| `pd_terminal_stress` | worst voltage between two terminals of any 1.8 V device of the switches, replica bias, preamplifier and latch through power-down entry and wake-up, VIN = 0 and 1.2 V | at most 1.95 V | 1.871 | 1.855 | 1.945 | extracted cdac_array, schematic blocks | met on the schematic |
| `pd_thick_stress` | the same for the 5 V thick-oxide devices of the bootstrap | at most 5.5 V | 2.99 | 2.906 | 3.063 | extracted cdac_array, schematic blocks | met on the schematic |
| `core_standby_power` | AVDD and VREF power of the analog core in power-down with the IBIAS source stopped, worst of VIN = 0, 0.6 and 1.2 V | no limit uW | 0.01367 | 0.0003974 | 3.047 | extracted cdac_array, schematic blocks | measured on the schematic (stretch) |
| `core_standby_power_ibias_on` | the same with the IBIAS source left on, VIN = 0.6 V, the IBIAS current itself left out | no limit uW | 0.01336 | 0.0003867 | 2.966 | extracted cdac_array, schematic blocks | measured on the schematic (stretch) |

Rows not met, or not measured, in the run above:

- `dvdd_power`: missed on the schematic (239 at tt, limit at most 180 uW)
<!-- end of figures -->

## Curves

![Window transfer](datasheet_window.png)

The window transfer about a set-point at tt after calibration at N = 1. The model points are a sweep
of inputs within ±30 LSB of set-point 512, and the transistor points are the ten window cases of
`adc_window` (extracted DAC, schematic blocks), each drawn against its own set-point. Inputs beyond the
reach give the edge code with `over` set.

![DNL](datasheet_dnl.png)

![INL](datasheet_inl.png)

DNL and INL of the raw codes against the raw code, least and greatest over the 20 mismatch seeds of the
model at tt, noise off. The pattern every 16 codes comes from the drawn array: the bottom-plate track of
bit 4 couples 0.36 fF to `top` directly, about 0.15 LSB, in the AC couplings of the model bench. The INL is the endpoint INL of the raw codes. Calibration corrects gain and
offset only, so the shape of the INL stays in the corrected codes.

![Offset after calibration](datasheet_offset.png)

The offset after calibration at N = 16 of each of the 20 mismatch seeds of the model, with noise, at
each corner whose model run was given.

![Power by block and supply](datasheet_power.png)

Power by block and by supply over the eight full-range conversions of `adc_full` at tt. AVDD and VREF
are split by block in a transistor run of the same testbench with the blocks placed at the top level
and a 0 V source on every supply pin (extracted DAC, schematic blocks). DVDD is the controller's power
from OpenSTA in that run, split into search, calibration, correction and clock tree by its per-instance
report. The figures and the run are listed in the note Power by block. VREF is not part
of the `power` row, which holds AVDD and DVDD.

Every plot names the run and the commit that made it in its title.

## Departures from the specification

- **Sample switch.** The specification names a transmission-gate top-plate sample switch. We use a
  bootstrapped NMOS instead, a 5 V thick-oxide pass device whose gate rises to VIN plus about 1.6 V.
  Because the top plate returns to VCMP for every input, only the total charge sampled onto it counts,
  and the PMOS half of a transmission gate adds a channel charge that appears only above about 0.5 V.
  With the schematic array, the transmission gate bends the sampled charge by 1.34 to 2.45 raw LSB peak
  to peak over the three corners, against at most 0.27 LSB for the bootstrapped switch (the note Sample
  switch against transmission gates, section Figures). The own row `sampling_linearity` holds the
  switch in use to 0.6 LSB.
- **Unmet rows.** Every row that the run did not meet is listed under the table with its figures. Rows
  that no run has measured yet are listed there too, as not in the run.

## How the figures are made

The table is written by `doc/datasheet_table.tcl` from the `spec/values.csv` and `spec/table.md` that
signoff leaves in a run folder, and the curves by `doc/datasheet_plots.tcl` and
`doc/datasheet_power.tcl` from the same folders. The drawn array comes from `make layout_plot`.

```
make datasheet-table RUNS=build/signoff/tupwin COMMIT=<commit of the run>
make datasheet-plots RUNS=build/signoff/tupwin COMMIT=<commit of the run>
make datasheet-power RUNS=build/signoff/tupwin COMMIT=<commit of the run>
```

RUNS may name several folders of `signoff sim` runs, each at its own corner. The plots need the `model`
bench at tt (and at ss_cold and ff_hot for the offset plot) and `adc_window` at tt. The power split
needs `adc_full` at tt, and runs its own transistor simulation of about three minutes, which CI does not
run.
