# tupwin

tupwin is a 10-bit window SAR ADC on SKY130, product IP for the digitally controlled buck regulator of a
wearable chip. It converts 0 to 1.2 V from the regulator's sense node, either over the full range (15
cycles, 2.13 MS/s at 32 MHz) or in a window of about ±25 LSB around a set-point (9 cycles, 3.56 MS/s).
A start-up calibration measures the converter's gain and offset on two reference levels, and every code
is corrected in logic, so the LSB is the same wherever the set-point sits and the offset after
calibration stays within ±2 LSB.

The analog core is a single-ended, top-plate-sampled split MIM DAC with three range capacitors, sampled
through a bootstrapped NMOS switch, a two-stage resistor-loaded preamplifier with its replica bias, and
a StrongARM latch. The controller is
synthesisable SystemVerilog on sky130_fd_sc_hd, placed and routed by the stock OpenROAD flow. It runs a
redundant sub-binary search whose up and down words, DAC bits and calibration sums are computed ahead of
each decision, which only selects them. The DAC unit array, its bridge and range capacitors and the
bottom-plate drivers are drawn common-centroid in Magic (`layout/cdac_array.tcl`) and enter every
converter run as their extracted netlist.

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
                                                                       +--------+   +---^---+
   clk, rst_n, setpoint[9:0], mode, navg[2:0] --> controller --> code[9:0], done, cal_done, over |
                               dac, rng, track, connect, sel_lo, sel_hi, strobe -----------------+
```

VCMP is a compensated divider of VREF: its capacitors split VREF in the resistors' 3 to 1 ratio, so
VCMP follows VREF at once, as the array does, and a DAC step that draws charge from VREF leaves the
comparison ratiometric at every strobe. The iso switch's reset returns `cmp_in` to `vrst`, a second
divider of the same kind, so the charge that `top` leaves on `cmp_in` never reaches VCMP.

**Conversion timing.** `connect` falls and the DAC returns to its tracking word on the edge that ends a
conversion, and `track` rises on the same edge. The sample switch closes only after the iso switch has
opened (about 1 ns), so `top` first floats back to its held level and never pulls `cmp_in` or `vs` with
the DAC step. Tracking ends on the falling edge of cycle 2, 2.5 cycles (78 ns) after it started, less
that interlock.

## Results

Figures of the last whole run of `.ci/run` on a clean clone of commit 6c0839a (`make`, then `make test`:
`signoff run` on `signoff/cdac.toml` and on `signoff/tupwin.toml` at tt, ss_cold and ff_hot, planted
faults included; 26.6 minutes on 8 cores, of which 7 are the OpenROAD flow). The later commits changed
documents, comments and a label of the datasheet generator, and the same run on commit 0840eee gave the
same figures in 23.5 minutes. The DAC array with its drivers is the extracted layout in every
testbench that holds it ("extracted" below); the other blocks are schematics with junction areas and
estimated wire loads. Model rows come from the real-number model with parameters from block runs at the
same corner. Mismatch rows use 5 fixed seeds at tt and at ss_cold, the comparator's 30 seeds at tt,
and the model's 20 seeds at every corner. `doc/datasheet.md` lists every row of that run.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Offset after calibration, N = 1 | ±2 LSB | 0.375 | 0.0 | 0.125 | extracted DAC, `adc_window` |
| Same, 5 mismatch seeds | ±2 LSB | -0.5 to 0.5 | 0.0 to 0.125 | | extracted DAC, `adc_window` |
| Window codes, worst error | 2 LSB | 1 | 0 | 1 | extracted DAC, `adc_window` |
| Same, 5 mismatch seeds | 2 LSB | 0 to 1 | 0 to 1 | | extracted DAC, `adc_window` |
| Full-range codes, worst error | 2 LSB | 1 | | | extracted DAC, `adc_full` |
| Comparator offset sigma, 30 seeds | 5 mV | 2.26 | | | schematic, `comparator_offset` |
| Preamplifier offset sigma, 30 seeds (stretch) | 3 mV | 2.22 | | | schematic, `comparator_offset` |
| Decision time at 0.6 mV | 6 ns | | 0.69 | | schematic comparator, extracted DAC, `comparator_decision` |
| Preamplifier noise, an estimate from .noise | 350 uV | 242 | 207 | 291 | schematic, `preamp_noise` |
| Replica loop phase margin | 60 deg | 82.3 | 81.9 | 83.3 | schematic, `bias_loop` |
| Bias start-up to 1% | 2 us | 0.078 | 0.131 | 0.049 | schematic, `bias_startup` |
| Power, AVDD and DVDD, full range | 500 uW | 456.9 | | | extracted DAC and routed controller, `adc_full` |
| Worst raw DNL, 20 seeds | 0.6 LSB | 0.382 | 0.352 | 0.412 | model, `model` |
| Worst offset after calibration at N = 16, 20 seeds, with noise | ±2 LSB | 0.5 | 0.375 | 0.75 | model, `model` |
| ENOB at 100 kHz (stretch) | 9.0 bit | 9.24 | 9.29 | 9.16 | model, `model` |
| Model against transistor window codes | ±1 LSB | 1 | 1 | 1 | model and extracted DAC, `adc_window` |
| Failed checks of the controller's testbench | 0 | 0 | | | RTL on the model, `logic` |
| Outputs unknown after reset | 0 | 0 | | | RTL and routed netlist, `logic` |
| Setup and hold slack, slow and fast corners, 5% derate | 0 ns | 1.002, 0.122 | | | routed controller, `flow` |
| Violations left by the router | 0 | 0 | | | routed controller, `flow` |

Power by supply in the same full-range run at tt: AVDD 163.9 uW from the transistor run, DVDD 293 uW
from OpenSTA on the routed controller with its clock tree and extracted parasitics, with activity from
a gate-level run of the routed netlist over the full-range inputs (unit delays), and VREF 47.7 uW,
which the power row leaves out; all three together 504.6 uW. `doc/power_by_block.md` splits AVDD and
VREF by block. VREF feeds the DAC drivers and two 132 kohm dividers, one for VCMP and one
for the reset level of `cmp_in`, about 9 uA each. The offset before calibration (`offset_raw_lsb`, reported only) is 25.8, 31.3 and
20.6 LSB at tt, ss_cold and ff_hot.

The project adds rows of its own that guard the start-up, the input range, the comparison level and
the sample switch, from the same run:

| Own row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VCMP within 0.1 LSB after power-up | 1 us (the 32-cycle wait) | 0.23 | 0.31 | 0.17 |
| Bias within 0.1% after power-up | 1 us | 0.13 | 0.19 | 0.10 |
| Offset after calibration, supplies from zero | ±2 LSB | 0.375 | 0.0 | 0.125 |
| Window codes, supplies from zero | 2 LSB | 1 | 0 | 1 |
| VCMP at the strobes of window decisions 2 to 6 | 117 uV | 10 | 30 | 22 |
| Raw codes to spare at each end | at least 20 | 26.5 | 32.0 | 21.2 |
| Tracking path resistance | 3.1 kohm | 2437 | 2569 | 2399 |
| Tracking residue of a full-scale step | 0.1 LSB | 0.044 | 0.091 | 0.022 |
| Static INL of the sampled charge, peak to peak | 0.6 LSB | 0.41 | 0.34 | 0.36 |
| Worst terminal pair of a 1.8 V device of the switches, VIN = 1.2 V | 1.95 V | 1.862 | 1.837 | 1.943 |
| Same for the 5 V devices | 5.5 V | 2.98 | 2.89 | 3.06 |

The last six come from `sample_switch` and `switch_stress` with the extracted DAC. `make crossings`
ran each block's shortest bench at the four corner crossings outside CI, and every row held there
(`doc/crossings.md`, schematic). The MSB settling of the drawn array alone is judged by
`signoff/cdac.toml` (own row `msb_settling`, 6 ns).

![Code error at tt, extracted DAC (make plots)](doc/code_error.png)

Every row of the specification is met in that run. `signoff/tupwin.toml` ends `SIGNOFF OPEN` on one
item, a 'tool:' row in `signoff/pending`: the locked goal on `offset_raw_lsb` is a bench figure, which a
goal of a configuration of kind models cannot see, so `adc_window` prints it instead (25.8, 31.3 and
20.6 LSB at tt, ss_cold and ff_hot). The DAC array is drawn and extracted; its top plates end on labels
inside the array and still need a route to the comparator and the sample switch when the whole core is
drawn.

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
endpoint definition). The offset is the mean error of the eight window cases after calibration at
N = 16 with noise, and ENOB comes from a coherent 100 kHz sine of 4096 full-range conversions and a
three-parameter fit after IEEE Std 1241. `adc_window` runs the same decks at its corner and compares
the model's codes for its own inputs with the transistors'.

The agreement row has no margin by nature. At N = 1 one raw code more or less in the calibration moves
the gain by 0.13% and a code near 980 by about one LSB, so a model whose transitions lie a tenth of an
LSB from the transistors' can differ by two codes. Taking the calibration levels from the reference
source rather than from the VREF node brought the model within one code at every corner (Design
failures, section Real-number model).

## Controller sign-off

- The `logic` bench runs `benches/logic/controller_tb.sv`, a self-checking testbench around the
  controller and the model, in 21 named cases: navg 0 to 7, a comparator stuck low and high and swapped
  calibration levels (design review R5), set-points 0 and 1023, a window input beyond the reach, mode
  and set-point changes, reset during calibration, during a conversion and with `done` high, and 2049
  full-range conversions from 0 to 1.2 V. It checks every code against the correction computed exactly
  from the calibration sums (a code one away only where the exact value lies within the controller's
  truncation of 1/G of a half), the rates, `done`, `over`, `cal_done` and the calibration length. The
  reset test drives every input unknown or random before and during reset, on the RTL and on the routed
  netlist.
- `flow/openroad.tcl` runs the stock OpenROAD-flow-scripts on sky130hd at 32 MHz with the slow and fast
  corners, and `flow/controller.sdc` holds the 5% derate. The negative-edge register of `track`, the two
  clock gates and the strobe are timed as what they are. The `flow` bench times the routed database at
  each corner in its own session and reads the router's last violation count. The strobe is timed as a data output
  against the clock. The minimum check only asks that the enable not reach the gate before the rising
  edge does, which stands in for the glitch condition at the gate itself; the flow's runs gave about
  0.3 ns of margin there at the fast corner, and a clock-gate cell for the strobe would make it exact.
- Planted faults: `short_stage1_loads` (preamplifier, caught by `preamp_noise`),
  `range1_pulldown_from_r0` (range driver, caught by the model's DNL), `bit9_unit_on_bit8` (DAC layout,
  caught by LVS in `signoff/cdac.toml`) and `code_rounding_dropped` (controller, caught by the `logic`
  bench). Each was caught in the run above.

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

In window mode the top plate starts at about VCMP + (VIN - Vsetpoint), so VIN must stay within 0.8 V of
the set-point's voltage.

**Absolute input range.** VIN, VCAL_LO and VCAL_HI must stay within 0 to 1.2 V, the range over which
every device of the sample switch and the range switches is shown within its rating (`switch_stress`
in the whole run above: 1.943 V at 1.2 V and 1.945 V at 0 V, ff, 85 C, 1.89 V, against 1.95 V). Below
ground the input adds its distance below 0 V to AVDD across the mux PMOS junctions: at -0.1 V and
1.89 V they hold 2.03 V, beyond the 1.95 V rating, and hold droop grows to 0.44 LSB over 400 ns at 85 C
(`sample_switch`, ff_hot). Between 1.2 and 1.5 V the 1.8 V devices stay at 1.944 V and the 5 V devices
below 3.4 V (`switch_stress`, ff_hot), but such inputs lie above the top code.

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
`doc/crossings.md`, about ten minutes on four cores) and `make plots`, which reruns the converter at tt and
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
