# tupwin

tupwin is a 10-bit window SAR ADC on SKY130, product IP for the digitally controlled buck regulator of a
wearable chip. It converts 0 to 1.2 V from the regulator's sense node, either over the full range (15
cycles, 2.13 MS/s at 32 MHz) or in a window of about ±25 LSB around a set-point (9 cycles, 3.56 MS/s). A
start-up calibration measures the converter's gain and offset on two reference levels, and every code
is corrected in logic, so the LSB is the same wherever the set-point sits and the offset after
calibration stays within ±2 LSB. For the regulator's loop it powers down between bursts, recalibrates in
the background while it converts, falls back to full range by itself when the input leaves the window,
and gives each code with four fractional bits and a window error that is exactly zero at the set-point.

```
             2k                                                      IBIAS, VREF
  VIN     --/\/\--+                                                      |
  VCAL_LO --------+-[input mux]--vs--+--[bootstrap]--+-- top    +--------+--------+
  VCAL_HI --------+  sample_switch   |               |          |  replica_bias   |
                                     |               |          | vbn1 vbn2 vcas  |
                    +----------------+---------------+---+      | vcmp = 3/4 VREF |
      dac[9:0] ====>| cdac_array: 16 8 4 2 1 Cu | Cb |    |      | vrst (reset)    |
                    | 16..1 Cu, 3 range Cu, drivers   |    |      +--------+--------+
      rng[2:0] ====>| cdac_switches: range bottoms on  |    |               |
      track         | vs while tracking, top_lsb park  |  [iso TG]  +--v-----+   +-------+
                    +------------------------------------+  top->cmp_in| preamp |==>| latch |--> decision
                                                           vcmp ------>|2 stages|   | + SR  |
      pd (core_pd) --> replica_bias, sample_switch                     +--------+   +---^---+
   clk, rst_n, setpoint[9:0], mode, navg[2:0],                                          |
   pd, cal_req, fallback --> controller --> code[9:0], code_fine, window_error,         |
                                            done, cal_done, over, full                  |
                             dac, rng, track, connect, sel_lo, sel_hi, strobe ----------+
```

## Results

Figures of the whole run of `.ci/run` on a clean clone of commit 95ac2e3 with an empty HOME (`make`,
then `make test`, planted faults included, 55.4 minutes on 8 cores); its verdicts follow the tables.
The DAC array with its drivers is the extracted layout ("extracted"); the other blocks are schematics with
junction areas, estimated wire loads and the floorplan's route estimates. Model rows come from the
real-number model with parameters from block runs at the same corner. `doc/datasheet.md` lists every row.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Offset after calibration, N = 1 (5 seeds at tt) | ±2 LSB | 0.63 (-0.37 to 0.43) | -0.07 | -0.07 | extracted DAC, `adc_window` |
| Window codes, worst error (5 seeds at tt) | 2 LSB | 1 (1) | 1.3 | 0.4 | extracted DAC, `adc_window` |
| Full-range codes, worst error | 2 LSB | 1 | | | extracted DAC, `adc_full` |
| Comparator and preamplifier offset sigma, 30 seeds | 5 and 3 mV | 2.43, 2.21 | | | schematic, `comparator_offset` |
| Decision time at 0.6 mV | 6 ns | | 0.69 | | schematic comparator, extracted DAC |
| Preamplifier noise, an estimate from .noise | 350 uV | 242 | 207 | 291 | schematic, `preamp_noise` |
| Replica loop phase margin, bias start-up to 1% | 60 deg, 2 us | 82.4, 0.080 | 81.9, 0.136 | 83.4, 0.051 | schematic |
| Power, AVDD and DVDD, full range | 500 uW | 402.9 | | | extracted DAC, routed controller |
| Worst raw DNL, 20 seeds | 0.6 LSB | 0.317 | 0.295 | 0.338 | model |
| Worst offset after calibration at N = 16, 20 seeds, with noise | ±2 LSB | 0.43 | 0.43 | 0.43 | model |
| ENOB at 100 kHz (stretch) | 9.0 bit | 9.21 | 9.30 | 9.16 | model |
| Model against transistor window codes | ±1 LSB | 1 | 1 | 1 | model, extracted DAC |
| Controller testbench failures, outputs unknown after reset | 0, 0 | 0, 0 | | | RTL, routed netlist |
| Setup and hold slack, slow and fast corners, 5% derate; router violations | 0 ns; 0 | 1.437, 0.182; 0 | | | routed controller |
| Offset before calibration (reported only) | | 27.5 | 32.0 | 24.1 | extracted DAC, `adc_window` |

Power by supply in the same full-range run at tt: AVDD 163.9 uW from the transistor run, DVDD 239 uW from
OpenSTA on the routed controller with its clock tree and extracted parasitics and activity from a
gate-level run over the full-range inputs, and VREF 47.7 uW, which the power row leaves out; all three
together 450.6 uW. Over a stream of the window cases DVDD is 385 uW, where the start word's multiply
works at every set-point change. `doc/power_by_block.md` splits
every supply by block, DVDD into search, calibration, correction and clock tree.

The modes have rows of their own, from the same run:

| Own row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Standby, AVDD, VREF and DVDD, clock and IBIAS source stopped | 2 uW at tt | 0.285 | 0.218 | 75.4 | extracted DAC, routed controller, `adc_powerdown` |
| Same with the clock running (reported) | | 1.15 | 1.04 | 76.4 | same |
| Same with the IBIAS source on (reported) | | 18.4 | 17.6 | 94.3 | same |
| First window code after wake-up, error | 2 LSB | 1.4 | 0.4 | 0.6 | same |
| `pd` falling to the `done` of that code | 2 us | 1.36 | 1.36 | 1.36 | same |
| Bias within 0.1% and VCMP within 0.1 LSB after wake-up | 1 us | 0.38, 0.44 | 0.38, 0.56 | 0.35, 0.43 | schematic, `bias_startup` |
| Worst terminal pair through power-down entry and wake-up, 1.8 V and 5 V devices | 1.95, 5.5 V | 1.871, 2.99 | 1.855, 2.91 | 1.945, 3.06 | extracted DAC, `switch_stress` |
| Window codes through a background recalibration and its swap | 2 LSB | | 0.7 | | extracted DAC, `adc_recal` |
| VCMP at window decisions 2 to 6 through it, after calibration slots included | 117 uV | | 22.5 | | same |
| Fallback sequence: worst error, full-range codes, window resumed | 2 LSB, 1, 1 | 1, 3, 1 | | | extracted DAC, `adc_fallback` |
| DVDD, full range | 180 uW | **239, open** | | | routed controller, `adc_full` |
| Offset drift, calibrated at -20 C and converting at 85 C and the reverse, N = 16, 20 seeds | ±2 LSB | 0.83 | 0.83 | 0.93 | model, `model_drift` |
| Same after a background recalibration at the second temperature (reported) | | 0.33 | 0.33 | 0.43 | same |
| DNL of `code_fine`, 20 seeds | 0.6 LSB | 0.336 | 0.289 | 0.360 | model |
| DNL of the 10-bit code, 20 seeds (reported) | | 1.093 | 1.088 | 1.111 | model |
| Raw DNL, nominal parameters | 0.6 LSB | 0.156 | 0.135 | 0.177 | model, `model_nominal` |
| Agreement of raw codes, and of codes under the transistors' calibration (reported) | | 1, 1 | 1, 1 | 1, 1 | model, extracted DAC |

The standby figure at tt holds 0.24 uW that the bench's 10 Mohm model of the stopped IBIAS source passes
into the IBIAS diode; the analog core alone draws 0.014 uW (`core_standby`). At ff_hot 72.2 uW of the
standby is the controller's leakage from the kit's nearest Liberty file, ff at 100 C and 1.95 V, above
the corner's 85 C and 1.8 V, and 3.2 uW is AVDD. The zero-error bin of `window_error` is one raw code wide
at every set-point, 0.92 to 1.10 LSB (1.08 to 1.29 mV) over the ten set-points and the three corners
(`model`, nominal parameters), while the bin of the 10-bit code is 1.94 LSB at set-points 320 and 704 at
tt, where two raw codes round to one code.

The other own rows guard the start-up, the input range, the comparison level, the sample switch and the
rounding of the correction:

| Own row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VCMP within 0.1 LSB and bias within 0.1% after power-up | 1 us (the 32-cycle wait) | 0.28, 0.13 | 0.39, 0.19 | 0.18, 0.10 |
| Offset and window codes after supplies from zero | ±2, 2 LSB | 0.63, 1 | -0.07, 1.3 | -0.07, 0.4 |
| VCMP at the strobes of window decisions 2 to 6 | 117 uV | 19 | 33 | 25 |
| Offset and window codes, 5 mismatch seeds | ±2, 2 LSB | | -0.07 to 0.23, 1 to 1.4 | |
| Raw codes to spare at each end | at least 20 | 28.3 | 32.8 | 24.8 |
| Tracking path resistance | 3.1 kohm | 2438 | 2570 | 2399 |
| Tracking residue of a full-scale step | 0.1 LSB | 0.044 | 0.091 | 0.022 |
| Static INL of the sampled charge, peak to peak | 0.6 LSB | 0.46 | 0.37 | 0.44 |
| Worst terminal pair of a 1.8 V device of the switches, VIN = 1.2 V | 1.95 V | 1.861 | 1.855 | 1.944 |
| Same for the 5 V devices | 5.5 V | 2.98 | 2.89 | 3.06 |
| Outputs of the controller testbench's rounding case off their exact values (RTL) | 0 | 0 | | |

The sampling rows come from `sample_switch` and `switch_stress` with the extracted DAC. `make crossings`
ran each block's shortest bench at the four corner crossings outside CI before this work, and every row
held there (`doc/crossings.md`, schematic); it was not rerun on the power-down circuits. The MSB settling
of the drawn array alone is judged by `signoff/cdac.toml` (own row `msb_settling`, 6 ns).

![Code error at tt, extracted DAC (make plots on 95ac2e3)](doc/code_error.png)

`signoff/cdac.toml` ends `SIGNOFF PASS`. `signoff/tupwin.toml` ends `SIGNOFF OPEN` on one own row in
`signoff/pending`: DVDD is 239 uW against 180 after nine recorded attempts (Design failures, section
Controller). Every row of the specification is met. The route estimates of the floorplan (`top` 7 fF,
`top_lsb` 3 fF, `cmp_in` and `vcmp` 10 fF, `vs` 30 fF) are in `adc_core` and in the model's decks, and
the raw headroom holds with them, so the array keeps three range units. CI took 55.4 minutes against an
aim of 25: the spec rows took 35 minutes of CPU-bound parallel work after 12 minutes of the controller's
flow. Most of it is the model benches at both temperatures, `sample_switch` (18 to 20 minutes a corner
in this run) and the converter runs.

## Modes for the regulator loop

| Mode | Pins | What it does |
|---|---|---|
| fine outputs | `code_fine[13:0]`, `window_error[9:0]` | `code_fine` = floor(16 (128 + (raw - m_lo) / G)) steps once per raw code wherever the set-point sits, and `code` = (`code_fine` + 8) >> 4 is round(128 + (raw - m_lo) / G). `window_error` = floor(16 (raw - D0) / G), signed, is exactly zero at the set-point's raw code D0, so the loop's zero-error bin is one raw code wide at every set-point; it is 0 in full range |
| power-down | `pd` in, `core_pd` to the core | taken at the end of a conversion, which finishes with its `done`; the correction is kept, the controller stops its clock at the port and the core turns off every current that the replica bias sets, cuts both dividers and steers IBIAS into its diode. After `pd` falls the controller waits 32 cycles and converts with the old correction |
| background recalibration | `cal_req` | a rising edge makes every 8th conversion a full-range calibration slot until N conversions of each level are summed; the new G, 1/G and m_lo replace the old ones together at a conversion boundary if they pass the range check. `cal_done` stays high and `done` skips only the slots |
| fallback | `fallback` in, `full` out | with `fallback` high, a window code that sets `over` is followed by full-range conversions until a full-range raw code lies within the window's reach of D0, and window conversions then resume; `full` marks each code that a full-range conversion made |

In power-down the core holds every node at a rail or through a switch. The sample switch opens by its
normal sequence, so every bootstrap node sits at a rail, and the isolation and reset switches then tie
`top` and `cmp_in` to the reset level, which rises to VREF because its divider is cut at its foot.
`top_lsb` stays parked at VREF, the range bottoms follow `vs` and `vs` follows VIN through the mux. The
VCMP divider is cut from VREF at its top by an 80 ohm lvt PMOS taken out of the upper resistor, so VCMP
stays within 40 uV of an uncut divider. The reset-level divider is cut at its foot instead, because with a cut at
its top `top` rested at ground, and a wake-up at VIN = 1.2 V took a range-switch level shifter to
2.14 V.
The system must stop the clock and the IBIAS source in power-down. The timing of each mode and its
behaviour in power-down and at reset are in `doc/datasheet.md`, section "Modes for the regulator loop",
and the logic bench's cases under Controller sign-off below.

## Design notes

**A departure from the specification's block list.** The specification names a transmission-gate
top-plate sample switch. The converter uses a bootstrapped NMOS instead: a 5 V thick-oxide pass device
(W 20, L 0.5 um) whose gate rises to VIN plus about 1.6 V, with thick-oxide devices wherever a node
rises above AVDD. Because `top` returns to VCMP for every input, only the total charge sampled onto it
counts, and the PMOS half of a transmission gate adds a channel charge that appears only above about
0.5 V. `make tg-compare` runs the same `sample_switch` testbench on the bootstrapped switch, on the
earlier transmission gate and on a variant whose PMOS opens first, and records the figures in
`doc/sample_switch_tg.md`. With the schematic array on all three, the transmission gate's sampled charge
bends by 1.34 to 2.45 raw LSB peak to peak over tt, ss_cold and ff_hot (up to 3.07 when its PMOS opens
first), against 0.18 to 0.27 LSB for the bootstrapped switch and the 0.6 LSB of the own row
`sampling_linearity`. The tracking paths are alike (2.34 to 2.81 kohm against 2.40 to 2.57 kohm).

VCMP is a compensated divider of VREF: its capacitors split VREF in the resistors' 3 to 1 ratio, so
VCMP follows VREF at once, as the array does, and a DAC step that draws charge from VREF leaves the
comparison ratiometric at every strobe. The iso switch's reset returns `cmp_in` to `vrst`, a second
divider of the same kind, so the charge that `top` leaves on `cmp_in` never reaches VCMP.

**Conversion timing.** `connect` falls and the DAC returns to its tracking word on the edge that ends a
conversion, and `track` rises on the same edge. The sample switch closes only after the iso switch has
opened (about 1 ns), so `top` first floats back to its held level and never pulls `cmp_in` or `vs` with
the DAC step. Tracking ends on the falling edge of cycle 2, 2.5 cycles (78 ns) after it started, less
that interlock.

**Input range.** In window mode the top plate starts at about VCMP + (VIN - Vsetpoint), so VIN must
stay within 0.8 V of the set-point's voltage. VIN, VCAL_LO and VCAL_HI must stay within 0 to 1.2 V, the
range over which every device of the sample switch and the range switches is shown within its rating
(`switch_stress`). Below ground the input adds its distance below 0 V to AVDD across the mux PMOS
junctions: at -0.1 V and 1.89 V they hold 2.03 V, beyond the 1.95 V rating, and hold droop grows to
0.44 LSB over 400 ns at 85 C (`sample_switch`, ff_hot). Between 1.2 and 1.5 V the 1.8 V devices stay at
1.944 V and the 5 V devices below 3.4 V (`switch_stress`, ff_hot), but such inputs lie above the top
code.

**Reference.** Every figure comes from benches that feed VREF through 10 ohm, and the datasheet states
that source with no decoupling added inside the core. `make vref-source` ran the converter rows once with
VREF through 50 ohm (`doc/vref_source.md`, commit 95ac2e3, the commit of the run above).
Every converter row held at every corner there, with VCMP at the window decisions within 46 uV and at
least 24.8 raw codes to spare. The model's agreement read 2 LSB at tt and ss_cold, with its raw codes
within one code of the transistors', because the model's N = 1 calibration read one raw code more on
VCAL_HI.

## Real-number model

`model/adc_model.sv` models the analog core by its charge equations, and `model/model_tb.sv` runs it
under the same `rtl/controller.sv` in Icarus. While tracking, `top` follows the input, `top_lsb` sits at
VREF and the range bottoms follow `vs`. When tracking ends the charges on the two floating nodes are
fixed, `cmp_in` adds its reset charge when `connect` rises, and every strobe solves the two nodes'
charge equations for the voltage on `top` with the bottom plates of the word in force. The comparator
decides on that voltage against VCMP with its offset and, where a seed is given, a noise draw.

| Parameter | From |
|---|---|
| coupling of each of the 13 bottom plates to `top` and to `top_lsb`, self capacitances of both, bridge, `cmp_in` | AC currents at 1 MHz into sources holding `top` at VCMP and `top_lsb` at 0.6 V, one control cleared at a time with the AC on VREF (extracted array, schematic switches, preamplifier and sample switch) |
| charge that the switches leave on `top` (offset, gain and bow, a quadratic in VIN) and on `top_lsb` | held voltages after nine sampling cycles from 0 to 1.2 V, each with a word that brings `top` near VCMP, less the charge of ideal switches |
| VREF, VCMP and the `cmp_in` reset level | operating point of the same deck |
| comparator offset | a second preamplifier on its own bias, nulled at the operating point |
| noise, an estimate | the `preamp_noise` testbench (.noise) for each decision, and kT/C of `top` for each sample |

The `model` bench simulates these decks through the corner's header and netlist and then runs the
model. Each of the 20 mismatch seeds (`tests/cases/model_seeds.txt`) is an ngspice run of the couplings
deck with the kit's mismatch switched on at that seed, so its capacitor weights come from the kit's own
MIM mismatch and its comparator offset from the kit's transistor mismatch. DNL and INL come from a
transition search on the raw codes with noise off (a scan in one-LSB steps, then bisection to 1/128 LSB,
endpoint definition). The offset is the mean error of the ten window cases after calibration at
N = 16 with noise, and ENOB comes from a coherent 100 kHz sine of 4096 full-range conversions and a
three-parameter fit after IEEE Std 1241. `adc_window` runs the same decks at its corner and compares
the model's codes for its own inputs with the transistors'.

The agreement row has no margin by nature. At N = 1 one raw code more or less in the calibration moves
the gain by 0.13% and a code near 980 by about one LSB, so a model whose transitions lie a tenth of an
LSB from the transistors' can differ by two codes. Taking the calibration levels from the reference
source rather than from the VREF node brought the model within one code at every corner (Design
failures, section Real-number model).

Three more model benches run beside `model`. `model_nominal` runs the transition search on the nominal
parameters alone and judges its raw DNL (own row `dnl_model_nominal`), which is the short bench that the
planted range-driver fault aims at. `model` also measures the zero-error bins below on the nominal
parameters. `model_drift` runs every
parameter deck at -20 and 85 C with the corner's process and supply, for every seed. The model is
calibrated at N = 16 with one temperature's parameters and switched to the other's after `cal_done`, and
the mean error of the window cases is judged (own row `drift_offset_model`), then again after a
background recalibration at the second temperature (stretch row `drift_recal_offset_model`). Every deck
moves with temperature, most of all the charge that the switches leave on `top`. The seeds' parameter
decks run in three workers, each in its own folder with one ngspice thread.

The DNL of `code_fine` comes from the same transition search. Raw code k spans the input from T(k) to
T(k+1), and `code_fine` steps from f(k) to f(k+1) across it, so its DNL is (T(k+1) - T(k)) / LSB -
(f(k+1) - f(k)) / 16, with the endpoint LSB of `code_fine`. Codes held at an end are left out. f comes
from the controller's correction, and the bench checks its arithmetic against the controller's own
outputs at every scan step. The DNL of the 10-bit `code` takes each code's transition as that of the
lowest raw code that reaches it.

`adc_window` prints two figures beside `model_agree_lsb`: the worst difference of the raw codes, and of
the codes that both raw codes give under the transistors' calibration in the controller's exact
arithmetic. A miss of `model_agree_lsb` with both at most 1 is a one-code change of the N = 1 calibration
and not a model error.

## Controller sign-off

- The `logic` bench runs `benches/logic/controller_tb.sv`, a self-checking testbench around the
  controller and the model, in 37 named cases: navg 0 to 7, a comparator stuck low and high and swapped
  calibration levels (design review R5), set-points 0 and 1023, a window input beyond the reach, window
  and full-range streams, mode and set-point changes, reset during calibration, during a conversion and
  with `done` high, power-down in window and full-range streams, during start-up calibration, at reset
  release, during a background recalibration and for 20 us with the clock held, the wake-up timing,
  background recalibrations in window and full-range streams, during power-down, twice in a row and one
  that fails its range check (the levels crossed during the recalibration only), fallback on and
  off with power-down and a recalibration around it, and a rounding case. In every conversion D0 and
  `over` are checked bit for bit against the controller's integer arithmetic, and `code`, `code_fine`
  and `window_error` against their exact values, computed in integers from the sums of the correction
  in force. The rounding case replaces the model with a linear core that gives S_lo = 640 and
  S_hi = 3800 at N = 4, and converts every raw code whose exact value lies within 0.02 LSB of a
  half-integer or whose exact `code_fine` lies within 0.01 of an integer, in full range and in a
  window. Its checks count in the own row `logic_rounding`. The bench also
  checks `full` against a model of the fallback, the `done` latency, the spacing and kinds of the
  calibration slots, the swap edge, `core_pd` and the tracking state in power-down, and that the clock
  stays stopped there. The reset test drives every input unknown or random before and during reset and
  checks all 57 output bits, on the RTL and on the routed netlist.
- `flow/openroad.tcl` runs the stock OpenROAD-flow-scripts on sky130hd at 32 MHz with the slow and fast
  corners, and `flow/controller.sdc` holds the 5% derate. The controller runs on seven kit clock gates
  (port, search, boundary, start, raw, output and calibration), and the clock trees are built only below
  them. The negative-edge register of `track`, the gates and the strobe are timed as what they are. The
  `flow` bench times the routed database at each corner in its own session and reads the router's last
  violation count. The strobe is timed as a data output against the clock. The minimum check only asks
  that the enable not reach the gate before the rising edge does, which stands in for the glitch
  condition at the gate itself.
- Planted faults: `short_stage1_loads` (preamplifier, caught by `preamp_noise`),
  `range1_pulldown_from_r0` (range driver, caught by the nominal model's DNL, own row
  `dnl_model_nominal`), `bit9_unit_on_bit8` (DAC layout, caught by LVS in `signoff/cdac.toml`) and
  `code_rounding_dropped` (controller, caught by the `logic` bench). Each was caught in the run above.

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD, DVDD, VSS | supply | analog core (1.71 to 1.89 V), controller (1.8 V), one ground |
| VREF | input | 1.2 V reference for the DAC drivers and VCMP |
| VIN | input | 0 to 1.2 V from the sense node, through 2 kohm |
| VCAL_LO, VCAL_HI | input | calibration levels at VREF/8 and 7 VREF/8 |
| IBIAS | input | 10 uA sourced from AVDD into the pin |
| clk | input | 32 MHz |
| rst_n | input | reset, low active, asserted at any time and released in step with clk; calibration starts 32 cycles after it rises |
| setpoint[9:0] | input | window centre, taken at the start of each conversion |
| mode | input | 1 = window conversion, 0 = full range, taken at the start of each conversion |
| navg[2:0] | input | N = 2^navg conversions of each calibration level; values above 4 are taken as 4 |
| code[9:0] | output | corrected code, valid while `done` is high |
| done | output | one cycle per conversion, never before `cal_done` |
| cal_done | output | calibration passed its range check (G within 0.9 to 1.2, offset within 96 codes); otherwise it stays low and calibration repeats |
| over | output | the search ended at the edge of its reach or the code was clamped at 0 or 1023, so the regulator loop should return to full range |
| pd | input | power-down, taken at the end of a conversion; the system must stop the clock and the IBIAS source while it is high |
| cal_req | input | a rising edge after `cal_done` starts a background recalibration |
| fallback | input | 1 = full-range conversions after a window code that set `over`, until a code lands within the window's reach |
| full | output | the code with this `done` came from a full-range conversion |
| code_fine[13:0] | output | floor(16 (128 + (raw - m_lo) / G)), clamped with `code`, valid with `done` |
| window_error[9:0] | output | signed, floor(16 (raw - D0) / G) in window mode, 0 in full range, valid with `done` |

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command, which judges every row of
the specification), ngspice 45 with d_cosim and Icarus Verilog, Yosys with read_slang, OpenROAD with
OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME` (the controller's flow), Magic, netgen and KLayout
(the drawn DAC and the flow's GDS), tclsh and make, and the sky130A kit under `$PDK_ROOT`;
`make plots` also needs gnuplot. Only a run of `signoff` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in
`signoff/pending`.

```
make          # builds the controller, then a calibrated window sequence at typical: codes against their ideal values
make test     # what CI runs: build, tests of the measurement code, signoff run, and the open list
```

Other targets: `make flow` (the routed controller in `build/flow`, which `make` builds too, about six
minutes on four cores), `make power` (DVDD power of the routed controller alone), `make unit` (the measurement tests alone), `make layout`
(the drawn DAC, `build/layout/cdac_array.gds`, which `make` builds too), `make layout_plot`
(`doc/cdac_array.png` from that GDS through KLayout, by `doc/cdac_array_png.py`), `make tg-compare`
(the sample switch against two transmission gates, into `doc/sample_switch_tg.md`), `make crossings`
(each block's shortest bench at the corner crossings and the open converter cases, into
`doc/crossings.md`, about ten minutes on four cores), `make vref-source` (the converter benches with VREF
through 50 ohm, into `doc/vref_source.md`) and `make plots`, which reruns the converter at tt and
the sample switch at tt and ss_cold and writes `doc/code_error.png` and `doc/sample_switch.png` through
`doc/plots.tcl` (needs gnuplot). `make datasheet-table`, `datasheet-plots` and `datasheet-power`, each with
`RUNS=` and `COMMIT=`, write the datasheet's table, its curves and `doc/power_by_block.md` from the
folders of a signoff run. The PNG files and the generated Markdown tables are made by those scripts.

## Layout of the project

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit per block, and `adc_core.spice`, which wires the six together |
| layout/ | the Magic Tcl script that draws `cdac_array` from the kit's generators |
| rtl/ | the controller and its one-vector wrapper for ngspice's d_cosim |
| model/ | the real-number model of the analog core and its Icarus testbench |
| benches/ | block testbenches (ngspice decks), converter, stress, model, logic and flow testbenches (Tcl), the controller's SystemVerilog testbenches, the crossing configuration |
| flow/ | the OpenROAD flow of the controller with its SDC, the DVDD power run and the crossing runs |
| signoff/ | the sign-off configurations (`tupwin.toml` for the converter, `cdac.toml` for the drawn DAC), the locked limits and the open list |
| tests/ | tests of the measurement code, input cases, the transmission-gate netlists and planted faults |
| doc/ | datasheet, design review, design failures, crossing, switch and power tables, plots and their generators |
