# Design failures

Each entry is a failure met while building the converter, its cause and the fix. All figures are from
the schematic. Those of the finished blocks come from their testbenches run with `signoff sim` at the
corner named (noise from `preamp_noise`, start-up from `bias_startup`, offsets from `comparator_offset`,
switch figures from `sample_switch`, codes from `adc_window`). Figures of intermediate versions, and the
raw-code bow, come from scratch ngspice runs of the blocks outside the project, which were not kept.

## Controller

- **DVDD power of 395 uW.** The synthesised controller kept about 220 flip-flops clocked at 32 MHz,
  most of them calibration sums and dividers that hold still after start-up. Those registers now run
  on a clock gated by the kit's integrated clock gate, which stops after `cal_done`. OpenSTA then
  gave 231 uW over the full-range inputs on the synthesised netlist, without a clock tree; the routed
  figures below replace it.
- **Routed DVDD of 607 uW.** The stock clock-tree settings built the tree from `clkbuf_16` and balanced
  the gated branches with chains of delay buffers and dummy loads, which took 240 uW. The tree is now
  built from `clkbuf_4` with no insertion-delay balancing and no dummy loads, and hold repair absorbs
  the skew between the branches. That left 426 uW, with AVDD about 590 uW against the 500 uW row.
- **Setup missed by 3.1 ns at the slow corner.** Every failing path started at `decision`, which the
  latch gives about 12 ns after the falling edge, and went on through the word-to-DAC mapping, the
  calibration-sum adder and the reach comparators. The controller now computes the DAC bits, the sum
  and the reach flag for both outcomes ahead of the decision and lets the decision select them last.
- **Registers clocked every cycle for a value taken once a conversion.** About 100 flip-flops took
  146 uW of the routed 426 uW. The wait counter, start word, raw code, reach flag, mode and set-point of
  the conversion in progress now run on a second clock gate that opens only in the cycles that load
  them, and the calibration adder and the reach comparators see a constant outside the cycles that use
  them. The routed controller then gives 293 uW and 1.0 ns of setup slack at the slow corner in the
  flow's own runs; the figures of the landed netlist are in the README.
- **Router stuck on six spacing faults.** With the default 1 um core margin, met3 pins sat beside the
  power grid's via stacks, and six met3 spacing faults stayed through 30 router iterations. The core
  margin is 5 um.
- **Warnings in the power run.** The parasitics name the antenna diodes that the routed Verilog leaves
  out, and the SDC once overwrote a variable of the power script. The power run reads the routed
  database, and the SDC uses no variables.

- **code_fine wrapped below zero.** The first `code_fine` wrapped to 16376 to 16383 for fine values -8 to
  -1, where `code` is 0 without a clamp. It is clamped at 0 with `code`.
- **Fallback lost across power-down.** The first fallback read the result only when `result_ready` was
  high at cycle 0, so a window result followed by a power-down was never seen. A flag now keeps an
  unseen result until the next conversion starts.
- **Standby DVDD of 21 uW with the clock held.** `$dumpoff` adds one toggle to every net, and the SDC's
  clock put activity on the root net although the clock was held. The activity record now ends on a
  marker signal, and a held clock is given a period of 1e9 ns in the power run.
- **Cascaded clock gates.** Clocking the start, raw and output gates from the boundary gate's clock
  raised the hold buffers from 102 to 148 and DVDD from 233 to 238 uW. Lowering the hold margin to
  0.05 ns then gave 237 uW with 0.045 ns of hold slack. Both were reverted.
- **DVDD of 233 uW against the own row's 180 uW.** Nine recorded attempts, full-range inputs at tt on the
  routed netlist with its clock tree and SPEF (OpenSTA, gate-level activity), starting from 293 uW:

  | Attempt | Change | DVDD (uW) |
  |---|---|---|
  | 1 | the new modes, the split product, the stock flow settings | 311 |
  | 2 | bitwise DAC map, calibration sums from the registered raw code, wait counter on the calibration clock, utilisation 55% | 269 |
  | 3 | attempt 2 with `clkbuf_2` in the tree | 267 |
  | 4 | search gate, and the request and power-down registers on the boundary clock | 258 |
  | 5 | attempt 4 at utilisation 70% | 253 |
  | 6 | start and raw gates, strobe from the gated clock, `track` on the boundary clock's falling edge | 237 |
  | 7 | attempt 6 with clock trees built only below the gates (kept) | 233 |
  | 8 | cascaded gates | 238 |
  | 9 | attempt 8 with a hold margin of 0.05 ns | 237 |

  What remains is about 39 uW of clock-pin power in the 30 search registers, which must clock every
  cycle, about 60 uW in the search datapath, 35 uW in the correction multiply and 45 uW in the branch
  trees and gates. The row stays open with 233 uW as its best figure.
- **Codes one low just above a rounding boundary.** 1/G was truncated to 16 fractional bits, so every
  corrected value fell short by up to |raw - m_lo| 2^-16 LSB (0.017 LSB), and a value that close above a
  half-integer rounded down. With S_lo = 640 and S_hi = 3800 at N = 4, raw 896 gave code 843 where the
  exact value is 843.504, and `code_fine` read one step off near its own steps. The logic testbench
  compared each code with real arithmetic within that truncation, so it passed them. The rounding case of
  the testbench (own row `logic_rounding`) failed 32 checks. 1/G now carries 30 fractional bits, from a
  divider that takes two bits a cycle so that calibration keeps its length, and each floor takes a bias
  of 2^-15 fine steps. The error is then positive and below 1/(S_hi - S_lo), and every `code`,
  `code_fine` and `window_error` is exact. The wider multiply raised DVDD from 233 to 239 uW (`make
  power` on the routed netlist).

## Converter testbenches

- **Events lost in the simulation log.** ngspice's progress report ends in a carriage return, so a
  controller event printed after it shared its line, and the deck's title line started with the same
  word as the events. Events are now marked `tupwin_event` and read wherever they start in a line.

- **Controller lost under a folder with capitals.** ngspice lowercases the deck, so the absolute path of
  the compiled controller in d_cosim's arguments named no file under a folder such as `Capital_Test`.
  d_cosim only warned and the run went on without the controller. The deck now names the file alone,
  relative to the run folder, and a log that shows a controller which did not load fails the run.
- **ngspice hung after a controller that did not load.** With its standard input open, ngspice waited
  at the end of such a run instead of exiting. The testbenches now give it an empty input and end the
  control section with `quit`.
- **VCMP kicked at the end of every conversion.** `connect` fell and the DAC returned to its tracking word
  at the same clock edge, so `top` pulled `cmp_in` towards ground before the iso switch opened, and the
  reset switch dumped that charge into VCMP (23 to 27 mV, still 1.5 mV at the second window decision at
  ss_cold). A first fix held the last word and returned the DAC half a cycle later, on the falling edge.
  `switch_stress` then showed the DAC step reaching `top` while the sample switch was already closed:
  at VIN = 0, ff_hot, `top` fell to -0.64 V, the input node to -0.45 V, and the iso PMOS held 2.54 V
  from drain to well. Tracking from the falling edge instead would have cut it to two cycles and left
  about 0.6 LSB of residue at ss_cold. The DAC now returns at the end edge again, as the specification's
  timing has it, the sample switch waits for the iso switch to open, so `top` floats back to its held
  level, and the reset switch returns `cmp_in` to `vrst`, a second divider beside VCMP, so that charge
  never reaches the preamplifier's reference. `switch_stress` reads at most 1.5 mV at ff_hot on VCMP
  apart from its share of VREF, against 57 mV with the first fix.
- **VCMP low at the window strobes.** With the first V1 fix `adc_window` at ss_cold read VCMP up to
  427 uV below its operating-point value at the strobes of window decisions 2 to 6, against 117 uV. It was
  lowest at decision 2 and recovered through the conversion. Three attempts failed, each a whole
  `adc_window` run at ss_cold with the netlist edited in the run folder (those copies were not kept):
  a VCMP capacitor four times larger (350 uV), divider resistors four times shorter (421 uV), and the
  reset on a level of its own (322 uV, kept for V1). A run with a 10 mohm VREF source gave 152 uV, and a
  waveform dump showed VREF drawing about 1.4 pC through its 10 ohm source after each DAC step, a dip
  that the divider's capacitor to ground held for its time constant while the array saw VREF recover.
  The fourth attempt fixed it: the VCMP capacitor now splits VREF in the resistors' 3 to 1 ratio, a
  compensated divider, so VCMP follows VREF at once, as the array does. `adc_window` reads 10 uV at tt,
  40 uV at ss_cold and 21 uV at ff_hot (runs of this change, schematic with the extracted DAC).
- **Mux gates beyond the rails at a track edge.** When the sample switch closes, `top` shares its charge
  with `vs` faster than the 2 kohm source can hold it, so `vs` takes a near full-scale step, and about
  50 fF of mux channel coupled it into the mux gates: `gin` reached 2.04 V at ff, 1.89 V. Each mux gate
  now has a strong last inverter and about 130 fF of MIM capacitance. `switch_stress` also starts the
  second track edge from the far end of the range, so it sees that step.
- **`vs` below ground when tracking ends.** The three range-switch NMOS halves released their channel
  charge into `vs` and took it 60 mV below ground at VIN = 0, ff_hot, which put 1.951 V on the mux PMOS
  junctions. A 0.25 pF capacitor on `vs` fixed the dip but slowed tracking from 0.090 to 0.139 LSB of
  residue at ss_cold, and was removed. A half-width NMOS dummy on `vs` with the opposite gate now takes
  the charge back.
- **Range-switch gates beyond the rails.** Once the NMOS gates of the range switches swung to AVDD (see
  Sampling linearity at ss_cold), `switch_stress`, which now also reads every device of `cdac_switches`,
  found 2.01 to 2.03 V at ff_hot: full-scale steps on `vs` coupled through the NMOS and dummy channels
  into their AVDD gates, and the level shifter's fast side kicked its slow side below ground. The dummy
  gate first came from the shifter's fast side and turned on 1 ns before the NMOS turned off, which took
  `vs` to -0.07 V. The NMOS halves are now 4 um (the full gate drive needs no more), each gate has a
  strong inverter and a MIM capacitor, the shifter's nodes have small capacitors, the dummy's gate is
  inverted from the NMOS gate itself, and the range drivers start only once that gate is low. The worst
  pair is 1.943 V at VIN = 1.2 V and 1.945 V at 0 V (`switch_stress`, ff_hot). The drivers now settle
  the range bottoms about 12 ns after `track` falls at ss_cold, within the 15.6 ns before `connect`; the
  `sample_switch` injection read, which needs them settled, moved from 9 to 14 ns after the sampling edge
  when it read +213 fC at VIN = 0, ss_cold.

## Preamplifier and replica bias

- **Slow start-up.** vbn1 was slew-limited (2.5 uA into 2.5 pF), so the bias took 0.62 us to settle
  within 1% and VCMP 0.75 us to settle within 0.1 LSB. An NMOS follower from AVDD, gated by the
  replica output, now lifts vbn1 and cuts off once the loop holds. Settling fell to 0.03 to 0.11 us.
- **VCMP kickback.** The stage 1 tail follows the input common mode, and the gate of the inn device
  moved VCMP by 1% of every input step, about 0.1 LSB at a window decision. Cross-coupled 6.3 fF MIM
  neutralisation capacitors from the opposite stage 1 output cancel that charge and also cut the
  input capacitance from 35 to 24 fF.
- **Tail headroom at ss_cold.** 16 um tail units left 0.091 V above saturation. 24 um units give
  0.108 V (0.090 V at the slow, cold, low-resistance crossing).
- **Input pair.** A 6 um^2 standard-threshold pair left the tail node at about 0.15 V at ss_cold, and
  an lvt pair would have 1.5 to 2 times the mismatch. The pair is standard-threshold at W = 16 um,
  L = 0.5 um (8 um^2).
- **VREF current.** 30 kohm divider units drew 11.1 uA at ff_hot. 33 kohm units bring it to 10.0 uA.
- **Noise target.** The 200 uV design target is missed at tt (242 uV) and ff_hot (291 uV), within the
  350 uV row. The limits are the 40 uA stage 1 budget, the kit's thermal noise factor at L = 0.5 um
  and the bandwidth that settling needs. About 60 uA in stage 1 would give roughly 210 uV.

- **Gain from 18.7 to 43.9 at the crossings.** The replica holds the load drop at (AVDD - VCMP)/3, so
  the gain moves by about 10% with AVDD as well as with the process: 18.7 at ff, 85 C, 1.71 V and 43.9 at
  ss, -20 C, 1.89 V. No row bounds the gain itself. `make crossings` sets it against what it moves
  (`doc/crossings.md`): noise 326 uV at the low end against 350, decision at 0.6 mV within 0.72 ns, and
  VCMP kickback within 0.05 LSB, so every row holds at both ends and the gain stays as it is.

## Latch

- **q never changed.** The latch gave the same decision for +12 and -12 mV, because the NAND SR gates
  loaded the two StrongARM outputs differently depending on the state that q held. Two equal
  inverters on each side now sit between the StrongARM and the SR latch.
- **Latch offset.** A 0.84/0.15 um input pair added about 1.4 mV rms at the comparator input (2.63 mV
  sigma in all). A 2/0.3 um pair adds 0.57 mV (2.24 mV sigma), for 5.3 fF of input capacitance during
  evaluation and more kickback, which recovers within 3 ns.
- **Short overdrive in the decision testbench.** The input step also moves VCMP through the preamp
  input pair, so the falling direction saw only about 0.55 mV. The deck corrects the step twice so
  that the overdrive at each strobe is 0.6 mV, and prints it.

## Sample switch and DAC

- **Bow of 2 raw LSB in the sampled charge.** The converter read up to 2 LSB low at mid-scale after
  calibration, with +0.8 LSB at the ends and -0.9 LSB in the middle of the raw transfer. A static run
  without the comparator showed the same bow, and the DAC steps alone were linear, so the cause was
  the charge sampled on `top`. Because `top` returns to VCMP for every input before the decisive
  comparisons, the dummies only moved charge within the isolated node and cancelled nothing, and the
  channel charge of the lvt PMOS half of the sample TG (twice the NMOS gate area, no channel below
  about 0.5 V) bent the transfer. The sample switch is now a bootstrapped lvt NMOS (W 10, L 0.18) with
  a 200 fF boost capacitor and no dummies. The static INL fell to 0.11 to 0.21 raw LSB peak to peak,
  and the window-code errors at tt fell from 2 LSB to at most 1 LSB.
- **Boost capacitor dragged below ground when tracking started** (to -0.6 V), because its bottom
  plate was released before the switch gate had charged. It is now released at the end of a ten-stage
  delay, which also keeps the pull-down within AVDD.
- **Overshoot from a long-channel delay.** Inverters at L = 1 to 2 um drove weak nodes that coupled up
  to 2.3 V. The delay is now a chain of small ordinary inverters.
- **Gate stress at turn-on.** The switch gate dipped to -0.14 V as its pull-down released, and the
  pass-gate control node to -0.23 V, which put up to 2.1 V across devices at ff. The pull-down's
  control now falls more slowly, and the bottom plate is released later.

- **Injection bump at tt and ff_hot.** With plain half-size dummies the charge injected onto `top`,
  read just after sampling, varied by 2 to 5 fC across VIN. More than half of the main channel charge
  lands on `top`, and the order in which the NMOS and PMOS halves open changed that share with VIN.
  Sharp gate edges, the PMOS opening one stage after the NMOS and re-sized dummies flattened it. Slow
  edges were tried and made it worse.
- **Leakage of lvt PMOS devices at ff_hot.** At 85 C an lvt PMOS with zero gate drive leaks about
  280 nA per um. The `top_lsb` parking switch, whose gate rises only to VREF, leaked into `top_lsb`, and
  through the bridge `top` drooped by about 1.2 LSB per conversion. The range switches also leaked about
  3 uA each from VREF into `vs`. The parking switch is now a standard-threshold PMOS (W 6, L 0.35), which
  still has 1.2 V of drive and leaks a few pA. The range-switch PMOS is lvt at L = 0.5 um (about 0.5 uA
  a switch), and the sample NMOS is at L = 0.18 um, which halves its leakage.
- **Range switches opened before the sample switch.** They opened one gate delay after `track` fell,
  possibly before the sample switch, which would let their charge reach `top`. A six-stage chain from
  `track` now opens them at stage 2 and starts the range drivers at stage 6.
- **Timestep too small at a testbench edge.** ngspice stopped at a bit edge whenever several PWL
  sources had breakpoints at exactly the same time. The bit edges of the block testbenches are
  staggered by 3 ps.
- **Device voltages above 1.95 V on edges at ff, 1.89 V.** The bootstrap's 1.8 V devices held up to
  2.04 V as the gate rose above AVDD. Every device that touches the boosted nodes is now a 5 V
  thick-oxide device, the pass device W 20, L 0.5 um with a 1 pF boost capacitor. Its larger injection
  and junction cap left an earlier version of this switch 2.3 raw codes to spare at the low end at
  ff_hot; the final one leaves 21.2 (`adc_window`, ff_hot).
- **Boost charge shared above 0.8 V (V3).** The boost pass PMOS stayed on as the pull-down started. A
  PMOS from `sample_gate` now lifts its gate to `boost_top` once the switch gate falls, a small NMOS
  latches it, and a kick capacitor from the first delay stage starts it.
- **Sampling linearity at ss_cold.** The sampled charge bent by 0.709 raw LSB peak to peak at ss_cold,
  against 0.6, while tt (0.566) and ff_hot (0.348) met the row. The residual was a bow with a step of
  about 0.3 fC between 0.625 and 0.675 V, which the 25 mV injection sweep showed at ss_cold only.
  Attempts, each a `sample_switch` run at ss_cold: the thick switch as first built (0.733); a 0.25 pF
  capacitor on `vs` (0.641, but tracking residue 0.139 LSB, so removed); a kick capacitor 1.8 and 0.6
  times as large (the step unchanged, scratch decks in the run folder). The step sat where the
  range-switch NMOS, whose gate rose only to VREF, stops conducting at ss, -20 C, while the PMOS half is
  still weak, so the range bottoms trailed `vs` at the sampling edge. The NMOS gates now swing to AVDD
  through a level shifter in `cdac_switches`, and the step is gone: the INL is 0.335, 0.409 and 0.360 LSB
  at ss_cold, tt and ff_hot in the `sample_switch` runs of the final netlist.

## DAC layout

- **Systematic DNL of 0.87 LSB in the first drawn array.** The extracted weights were not binary. Each
  bit's units now sit in pairs mirrored through the centre unit, placed by the extracted fringe of each
  position, and a vss met2 plane covers the bottom-plate tracks, which had coupled to the top plates by
  their length rather than by the bit's weight.
- **Via on the MIM contact refused.** Magic refuses a via4 on the capacitor's contact, so each top plate
  takes its via4 on a met4 tab above it.
- **capm spacing.** The first unit pitch broke the kit's capm spacing rule in DRC.
- **Bridge bottom-plate connection.** LVS caught a wrong connection of the bridge capacitor's bottom
  plate in an early version of the script.
- **Top-plate parasitic of `top_lsb` above budget.** The extracted `top_lsb` carries 0.60 Cu against the
  plan's 0.15 Cu. The bridge trim was sized for the extracted
  value (Cu + Cp/31), so the binary weights hold; the plan's budget itself is missed.

## Real-number model

Figures in this section come from the `model` and `adc_window` benches run with `signoff sim` at tt,
and from scratch decks of the same blocks in the run folder, which were not kept.

- **Sampled charge bent by 2.8 mV.** The first parameter deck read the held voltages with the tracking
  word still on the DAC, so `top` sat anywhere from 0.1 to 1.2 V, and the voltage-dependent capacitance
  of `cmp_in` (the preamplifier's input devices) looked like a bow of the sample switch of 7.6 fC, about
  2.3 LSB. In a conversion `top` always ends at VCMP, so that capacitance adds no error there. The
  sampling deck now sets, with `connect`, a word near the input's final code, and the fit's bow is
  -2.4 fC/V^2 at tt with a residual of 0.09 LSB.
- **Bit weights from voltage steps on floating nodes.** Stepping each bottom plate with `top` floating
  moved `top` by up to 0.5 V, and the same nonlinear capacitance made the bit-9 coupling 0.35% low, about
  1.8 LSB. Holding `top` with a source and integrating its current in a transient was 0.055% off between
  two time steps (0.28 LSB). The couplings are now AC currents at 1 MHz into sources that hold `top` at
  VCMP and `top_lsb` at 0.6 V, one control cleared at a time with the AC on VREF, which is exact to the
  printed digits.
- **Gain of 1.12 in the first model runs.** The sampling block evaluated the range bottoms after `track`
  had fallen, so it took them at VREF instead of at `vs`. The tracking state is now passed to the bottom
  voltages explicitly, and the model's calibration reads G = 1.027 against 1.039 on transistors at tt.
- **Icarus traps.** A queue declared inside an automatic task crashed vvp at start, a `case` on a string
  compared wrongly and loaded no parameter, and a fork inside an automatic task sampled the next case's
  input. The records live at module scope, the parameter names are compared with `==`, and the window
  cases run in one sequential loop.
- **Fine-code arithmetic wrapped below zero.** The model bench's first copy of the controller's
  correction let a negative fine value wrap to 14 bits (16378 at raw 26), where the controller holds
  `code_fine` at 0. The bench cross-checks its arithmetic against the controller's outputs at every scan
  step, which caught it. The copy now clamps as the controller does, and codes held at an end are left
  out of the fine DNL.
- **Model agreement of 2 LSB at ss_cold.** With the window cases extended to set-points 12 and 1012,
  `model_agreement` reads 2 at ss_cold (`adc_window`, schematic blocks and extracted DAC). Raw codes agree
  within one code, and so do the codes corrected with the transistors' calibration
  (`model_agree_raw_codes` and `model_agree_shared_lsb` are both 1). The model's N = 1 calibration reads
  one raw code more on VCAL_HI (G of 67242 against 67157 in 1/65536), because its transition to raw 950
  lies 0.074 LSB below VCAL_HI, and the switch-charge fit misses by only 0.003 LSB there. The gain
  difference of 0.13% moves the code of the case at 995.4 LSB by two (994 against 996). No design
  attempt was made: the miss is the calibration's quantisation at N = 1, which the design review
  predicted for cases near the ends, and the row stays listed with this analysis.

- **Offset drift of 2.23 LSB at ff_hot.** The own row `drift_offset_model` (calibrated at -20 C and
  converting at 85 C, and the reverse, N = 16, 20 seeds with noise) read 1.93, 1.83 and 2.23 LSB at tt,
  ss_cold and ff_hot. With noise off, swapping only the charge that the switches leave on `top` gave the
  whole drift: it moved from -18.5 to -22.4 fC between -20 and 85 C at ff, about 1.4 LSB. Sampling decks
  with one switch resized at a time put about -2.8 fC of it in the iso switch's lvt PMOS (W 6, L 0.35):
  the whole channel of the closed iso switch stays on `top` and `cmp_in`, and it grows as the threshold
  falls with temperature. The iso switch now conducts mostly through its NMOS (W 4 to 8 um), which holds
  less gate charge for its conductance, and keeps a 1 um PMOS for the VREF level that it holds in
  power-down. The drift reads 0.83, 0.83 and 0.93 LSB, the iso switch is 1.5 kohm at VCMP at ss, -20 C
  and 1.71 V, and the smaller PMOS took about 10 fF off `top`, so the raw headroom at ff_hot rose from
  20.00 to 24.83 codes. The sampled charge's bow grew, and `sampling_linearity` reads 0.46, 0.37 and
  0.44 LSB against 0.41, 0.34 and 0.36.

## Power-down

Figures from `switch_stress` at ff_hot unless stated, schematic blocks with the extracted DAC.

- **Latch balanced in the standby deck.** At tt the SR pair of the latch found a balanced operating point
  at 0.80 V drawing 28 uA that decayed slowly. A `.nodeset` did not survive `reset`, and the deck now
  starts the latch with `.ic`.
- **Start-up supply floated to 2.03 V.** A PMOS cut between AVDD and the start-up follower left its
  drain floating as it turned off, and its gate coupling lifted the node above AVDD. The cut is an NMOS.
- **iso_b kicked to 2.00 V.** The power-down PMOS at the output of the iso gate coupled the 200 ps pd
  edge into `iso_b` (1.968 V after the stack was reordered). pd now reaches the iso gate through a 1 ns
  RC filter.
- **Stage 1 outputs above AVDD at wake-up (2.005 V).** With the upper VCMP capacitor behind the cut
  switch, the step of vcmp at wake-up reached the unbiased stage 1 outputs through the neutralization
  capacitors. A slower cut edge gave 1.959 V. The upper capacitor is back on VREF, which also brought
  the VCMP kick back from 3.25 and 8.40 mV to 1.47 and 0.68 mV.
- **Range-switch shifter at 2.14 V at wake-up.** With the reset divider cut at its top, `top` rested at
  0 V in power-down, and at wake-up from VIN = 1.2 V it pulled `vs` down and `sw_b` to -0.26 V. A
  stronger `sw_b` pull-down with a MIM capacitor gave 1.974 V. The reset divider is now cut at its foot,
  so `top` rests at VREF and pulls `vs` up, which meets only the narrow NMOS channels.
- **The t1 gate took four versions.** A three-input NAND weakened the pull-down of t1 (1.954 V on normal
  edges). iso_off = nor(iso, pd) overshot to 1.952 V and, at entry with VIN = 0, let t1 rise too slowly
  to kick `pass_gate`, so `boost_bottom` fell to -0.38 V. A three-input NAND with a wide pd PMOS and a
  3, 4.5 and 6 um NMOS stack gave 1.956 V, and the 2, 6 and 8 um stack meets the rating.
