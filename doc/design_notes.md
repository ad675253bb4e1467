# Design notes

Each failure met while building the converter, with its cause and its fix. Newest last.

## Converter decks cost six times the budget of a conversion

- Seen: the first whole-converter deck (`.tran 0.2n`, default solver) took about 3 core-minutes
  a conversion at tt, against the 0.5 that the plan allows; a `signoff sim dc_codes` had not
  finished after 17 minutes.
- Cause: three things together. The deck ran twice (below). XSPICE lowers the truncation
  tolerance `trtol` from 7 to 1 whenever an A device is present ("Reducing trtol to 1 for xspice
  'A' devices"), and the controller's d_cosim and bridges are A devices. The default sparse
  solver is slow on the 1,000-transistor matrix.
- Fix: `set xtrtol=7` (the simulator's own default) in `[spice] init` of
  `signoff/kaistep.toml` and in `kaistep/converter.py`; `.options klu` and a `.save` of only the
  nodes read, in `benches/fixture.spice`; a 1 ns step. Two conversions of the dc deck (codes 5
  and 100) gave the same codes with every combination tried; a 2 ns step with `xtrtol=7` gave 3
  and 102 and is not used. Wall times of those two conversions, one process each, in
  /tmp scratch runs of 2026-12-24: 0.2 ns default solver 7.4 min (deck run twice), 0.2 ns KLU
  5.5 min (twice), 1 ns KLU 1.8 min (once), 1 ns KLU `xtrtol=7` 1.2 min (once).

## Converter decks ran twice

- Seen: two "Measurements for Transient Analysis" blocks in one log, the second with failed
  measures and "mismatched XSPICE/co-simulator input counts: 14/0".
- Cause: in batch mode ngspice runs the control block (whose `run` does the `.tran`) and then
  the deck's `.tran` again; the second run gets no co-simulator.
- Fix: each control block that runs a dot analysis ends with `quit`.

## Comparator noise deck gave no figure without the integration capacitors

- Seen: in a trial run with the integration capacitors removed (the planted fault of the plan),
  the noise deck printed no noise figure instead of a larger one. The run was made while the
  comparator was built and was not kept.
- Cause: not analysed further. The deck refuses a bias that is unbalanced or near a rail at its
  mid-integration instant, and without the capacitors the integration is far shorter.
- Fix: none to the deck, which is right to refuse such a bias. The planted faults are aimed at
  rows that they move: the comparator's pair at its default size fails the offset, and the
  drivers of the groups of 16 and 32 swapped on the P side fail the model's SNDR (31.2 dB in the
  faults check of the CI run of c0376fe).

## Controller's outputs reach ngspice in two vectors

- Seen: the Icarus shim of d_cosim drops ports wider than 32 bits; a single 35-bit output vector
  came back as zeros.
- Cause: a limit of the shim, not of the controller.
- Fix: `rtl/kaistep_sar_cosim.sv` gives one 14-bit input vector and two output vectors, the 23
  switch controls and the 12 result bits. This departs from the plan's one output vector, and
  is recorded in the README.

## xschem wrote no netlist on a fresh machine

- Seen: `xschem -n -x` exited 0 without a netlist where HOME had no `.xschem` folder; runs
  started together also fought over the undo files.
- Fix: the Makefile makes `$HOME/.xschem`, uses the memory undo buffer, sets
  `top_is_subckt 1` so each leaf's netlist is a `.subckt`, and checks that the netlist is not
  empty.

## Wake-up deck lost its bootstrap figures

- Seen: every `boot_*_pct` measure of the wake-up deck failed with "no such vector as
  v(pa_00)", and the run gave no figure.
- Cause: a `.meas ... find par('expr')` makes a hidden source whose node the deck's `.save`
  lines leave out.
- Fix: each capacitor plate is measured on its own and the share is a `.meas ... param`.

## Dummy drivers' bootstraps read 82 % charged after wake-up

- Seen: in the first wake-up runs with every bootstrap empty (tt, ss_cold, ff_hot), each
  bootstrap read 100 % of VDDA at the start of the second conversion's tracking except the two
  dummy drivers' at 78 to 84 %, against the 95 % asked.
- Cause: the measure, not the circuit. The dummy's VCM switch is on for the whole conversion,
  so at that instant its capacitor sits across the switch's gate and has shared its charge with
  it. The other drivers have switched to a reference and are recharging.
- Fix: each bootstrap's charge is compared with its own charge at the same instant of the
  fourth conversion, when every bootstrap has settled, so both readings are in the same phase.

## Test-mode decisions were not monotonic in the input

- Seen: the first weights run at tt recovered the group of 32 at 64.28 against 64.00 (0.28 LSB
  of the 0.3 allowed), and found the threshold of FORCE[9:1] = 256 at +0.59 LSB in the offset
  search and at +1.38 LSB in its own search. Stepping the input by 0.1 LSB around that
  threshold, in scratch runs at tt of 2026-12-24 that were not kept, gave decisions of 1 at
  0.7 to 1.0 LSB, 0 at 1.1 to 1.3 LSB and 1 again at 1.4 LSB. The top-plate residue before the
  decision was the same to 0.003 LSB whatever the conversion before it, so the DAC and the
  sampling were not the cause.
- Cause: the trapezoidal rule rings at a 1 ns step in the comparator's regeneration, so a
  residue below about 0.6 LSB was decided by the integration error. `reltol=1e-4` narrowed
  the band but doubled the time of a conversion.
- Fix: Gear integration in every converter deck (`benches/fixture.spice`). The same steps
  then gave 0 up to 0.8 LSB and 1 from 1.1 LSB, with one 0 at 1.0 LSB after a 1 at 0.9 LSB, a
  band of about 0.1 LSB. The dc_codes deck at tt took 4.5 minutes with Gear and 4.6 with the
  trapezoidal rule, run side by side, and gave the same codes; its analog power moved from
  14.04 to 13.45 uW.

## Weights bench kept every node

- Seen: each weights process grew by about 20 MB a simulated microsecond, to about 2.5 GB
  after 30 conversions; 3,690 vectors were kept against the 13 that the deck saves.
- Cause: `delete all`, used before each new stop condition, also deletes the deck's `.save`
  entries, which ngspice keeps in the same list.
- Fix: `kaistep/ngshared.py` deletes only the earlier stop conditions, read from `status`. A
  process now stays near 1 GB. The speed of a conversion did not change.

## First CI run failed on its goals

- Seen: the CI run of commit 9e61cf4 ended SIGNOFF FAIL. Every specification row with a bench
  was met, but each `[[goal]]` (outputs quiet for 100 ns, bootstrap charge after wake-up,
  search window margin) reported "this run measured no figure".
- Cause: `signoff run` offers only the rows' figures (`spec.ROW`) to goals, not every line a
  bench prints.
- Fix: these checks are own `[[spec]]` rows in `signoff/kaistep.toml`, judged at every corner
  from the same runs, with the driver's MSB settling added as two more.

## Weights search read a decision that had not settled

- Seen: at ss_cold the search read the first test-mode decision, 31 ns after every group had
  moved at once, and the MSB weight came out 0.203 LSB off (CI run of 6f473e8, schematic, 2 µm
  unit), of the 0.3 allowed.
- Cause taken from the review: at the slow corner the array may not have settled to a fraction
  of an LSB by the first comparison.
- Fix: `Converter.decide` reads DEC after the last comparison (cycle 14), nine cycles later, at
  no cost in simulated time. The runs below show that the spread of these figures came mostly
  from the simulator (next note), not from settling.

## Thresholds at ss_cold lay 0.28 LSB from their ideal plus offset

- Seen: with the last decision read, `signoff sim signoff/kaistep.toml weights --corner
  ss_cold` on the schematic with the 2.21 µm unit (2026-12-25) gave 0.141 LSB. The offset search
  put the FORCE[9:1] = 256 threshold 0.156 LSB above its ideal, and the seven other thresholds
  all lay 0.28 LSB below their ideal plus that offset. An earlier trial had shown the same gap
  on FORCE[9:1] = 255 alone.
- Cause: the simulator, not the circuit. In scratch runs at ss_cold on the same netlists
  (2026-12-25, not kept), the differential top-plate voltage just before the last comparison
  was within 0.001 LSB of zero at the ideal threshold of both 256 and 255, so the array,
  drivers and sampling hold no static error. Stepping the input by 0.2 LSB from -0.3 to +0.3 LSB
  around either threshold gave decisions 0, 1, 0, 1 at the default `reltol` (1e-3), and the
  latch split by 0.8 V within 8 ns of a 0.05 LSB input, so it was not slow regeneration. With
  `reltol=1e-4` the same steps gave 0, 0, 1, 1 for both codes, each threshold within 0.1 LSB of
  its ideal. Below about 0.3 LSB (0.6 mV) of input, the decision at the default tolerance is
  set by the integration error of the comparator's swings, and that error depends on what came
  before, so each bisection lands at a different point in that band.
- Fix: the weights bench runs its converter at `reltol=1e-4` (`benches/weights.py`), which costs
  1.7 times the CPU time of a conversion. The other converter decks keep the default, because
  their codes were exact at every corner. At ss_cold on the extracted array the MSB weight error
  was:

  | Decision read | reltol 1e-3 (default) | reltol 1e-4 |
  |---|---|---|
  | first (cycle 5) | 0.039 LSB | 0.043 LSB |
  | last (cycle 14) | 0.227 LSB | 0.059 LSB |

  The last-decision figure at 1e-3 is from the CI run of 732ce08 (clean clone, 2026-12-25);
  the 1e-4 last-decision figure from `signoff sim signoff/kaistep.toml weights --corner
  tt,ss_cold,ff_hot` on the committed bench (2026-12-25, 0.082, 0.059 and 0.024 LSB at tt,
  ss_cold and ff_hot); the two first-decision figures from scratch copies with `decide` set back
  to cycle 5 (2026-12-25, not kept). At 1e-4 every threshold at every corner lay within 0.16 LSB
  of its ideal plus offset, and the first and last decisions agree within the search's
  resolution, so no settling error was seen.

## Drawn array coupled each side's bottom plates to the other top plate

- Seen: the first extraction, with no screens, gave ratio errors of 0.55 LSB (P) and 0.70 LSB
  (N) at tt, because each channel's tracks coupled to the straps beside them. A met4 screen on
  VSSA over every channel brought each side near 0.02 LSB. Screening the tracks with the other
  side's strap instead passed the array's deck at 0.035 LSB but moved the pair's weights by
  about 4 LSB, and was dropped. With the VSSA screens each group's bottom plate still coupled
  0.1 to 0.64 fF to the other side's top plate, nearly the same for every group, which moved
  the pair's MSB weight by 0.16 LSB (ss_cold) to 0.24 LSB (ff_hot). The array's deck then
  measured only each side alone.
- Cause of the last: three paths, found by extracting variants with the tracks and straps cut apart. Magic
  couples a met5 edge to metal up to 8 µm away, and the met4 screen ended 0.5 µm past each met5
  top-plate bus, so the other side's met1 buses and track ends beside it coupled to it. The last
  track of each channel coupled about 0.5 aF/µm to the next column's strap, which belongs to the
  other side. The via4 risers level with the last row coupled to the plates beside them.
- Fix: the ring's met4 screen reaches 10 µm past each met5 bus, a met2 VSSA guard runs under
  each column's edge beside the neighbouring channel, and the via4 risers sit in the gap between
  the last row and the ring. The largest cross term is now 0.076 fF, and the pair's ratio error
  0.007 to 0.010 LSB. `benches/dac_array.sp` now prints every cross term and the pair's ratio
  error, and the weights bench subtracts the cross terms from each group's weight.

## Magic's script failures left an old GDS in place

- Seen: a Tcl error in `layout/kaistep_dac.tcl` still let `magic` exit 0, and make went on with
  the GDS of the run before.
- Fix: `mk/layout.mk` removes the GDS before Magic runs and fails when it is not written again.

## Comparator offset bench gave no figure at ff, 1.98 V and -20 °C

- Seen: at the crossing corner ff_highrc_cold (`make crossings`, 2026-12-25) both samples of
  `comparator_offset` were refused: the decisions on the rising ramp went 0 1 0 1 1 near the
  threshold ("not a single low-to-high step"). At the end of each reset the latch nodes still
  differed by about 0.1 mV with the sign of the previous decision.
- Cause: the simulator's tolerance, not a memory in the comparator. The same deck of seed 1 run
  again by hand with `reltol=1e-5` gave one clean step at -0.95 mV, as it did with a 0.1 ns
  step at `reltol=1e-5`. The likely mechanism is the one of the weights search at ss_cold
  (above): at ff_highrc_cold the integration nodes swing fastest (3.4 ns of integration), and
  the error that `reltol=1e-4` allows on them is no longer small against one 0.72 mV step.
- Fix: `benches/comparator_offset.sp` runs at `reltol=1e-5`, which costs 1.7 times the time of
  a sample. Both samples at ff_highrc_cold then gave -1.67 and +0.49 mV, the same draws' offsets
  as at the other corners.

## Comparator noise deck failed its operating point at -20 °C

- Seen: at ff_highrc_cold and sf_lowv_cold, held at -20 °C, the deck's own `op` and bias checks
  passed, but the `.noise` analysis stopped with "Too many iterations without convergence".
- Cause: `.noise` solves its operating point again from scratch, and with the latch nodes held
  at the supply and the integration nodes held through 1 H this took more than the default 100
  iterations there.
- Fix: `.options itl1=1000` in `benches/comparator_noise.sp`. Both corners then gave 0.19 and
  0.20 mV, and tt, ss_cold and ff_hot kept their figures (0.267, 0.244 and 0.282 mV).

## Parameter run's weights and offset moved with the simulator's step and tolerance

- Seen: a first parameter run of kaistep_analog at tt on nominal devices (scratch runs on the
  header and extracted cells of the CI run of d14f259, 2026-12-25, not kept) gave the pair's
  MSB weight within 0.01 LSB of the extracted capacitances at a 1 ns step, but 589 and 582 on
  the two sides at a 2 ns step. Its offset bisection gave -0.67 mV at the top plates at the
  default `reltol`, +0.05 mV at `reltol=1e-4`, while the weights bench's converter, at
  `reltol=1e-4`, put its offset at +0.18 mV of input.
- Cause: the steps are charge moves through the drivers' break-before-make and bootstrapped
  VCM switches, whose edges a 2 ns step does not resolve. The bisection's last decisions are on
  a fraction of a millivolt, where the comparator's decision at the default tolerance is set by
  the integration error (as in 'Thresholds at ss_cold lay 0.28 LSB from their ideal plus
  offset').
- Fix: the run keeps the converter decks' 1 ns step, and sets `reltol=1e-4` for the bisection
  alone, after the steps (`kaistep/parameters.py`). The weights at the default tolerance agreed
  with those at `reltol=1e-4` within 0.001 LSB.

## Comparator noise deck refused a mismatch sample

- Seen: the first model bench at tt (`signoff sim signoff/kaistep.toml model --corner tt`,
  2026-12-25) failed in all five samples. The noise deck found the held integration nodes 5.36
  mV apart in sample 1 and printed no figure.
- Cause: the deck holds the integration nodes of one copy of the comparator at the
  mid-integration voltages of another, free-running copy, and refuses an unbalance over 5 mV.
  With mismatch switched on, the two copies draw different mismatch, and the held nodes no
  longer balance.
- Fix: the model's noise comes from the deck at the same corner on nominal devices (the
  header's mismatch switch turned off in a copy, `kaistep.parameters.comparator_noise`). The
  noise is set by the devices' sizes and bias, which a mismatch draw moves by a few percent,
  so the check stays as it was.

## Parameter run cost more than a core-minute

- Seen: with each group stepped up and back and the bisection at the conversion's 62.5 ns a
  decision, all of it after the steps at `reltol=1e-4`, the run took 55 s of CPU time at tt
  alone and 58 to 70 s with eight runs side by side (model bench at tt and ss_cold,
  2026-12-25).
- Cause: 1.54 µs of simulated time, 0.88 µs of it for the twenty edges of the steps, and about
  2.4 s of CPU time for each decision at the tight tolerance. Reading the models and the
  netlist takes another 11 to 17 s, which no change to the run moves.
- Fix: each group moves once, successive groups in opposite directions so that the top plates
  stay within 0.25 V of where they sampled. The bisection spans ±24 mV at the top plates (7.7
  offset sigmas) in nine decisions of 15 ns reset and 15 ns evaluation, and only the
  evaluation runs at `reltol=1e-4`. Splitting the tolerance moved no offset by more than
  0.001 mV at tt, ss_cold and ff_hot (scratch runs on nominal devices, 2026-12-25). The pair's
  weights agreed with those of the up-and-back steps within 0.01 LSB, while each side's MSB
  moved by up to 0.14 LSB, opposite on the two sides. The run is 0.78 µs and took 38 s of CPU
  time at tt alone. In the CI run of cf67df5 it took 45 to 69 s with the machine full, and in
  the CI run of c0376fe, once the weights runs no longer ran at the tight tolerance throughout,
  34 to 57 s, but 41 to 72 s in the CI run of 9f02511 on the same code. The budget is therefore
  not always met with the machine full, and stays in `signoff/pending`. Every bench that runs
  it prints its CPU time.

## CI took 53 minutes once the model and the flow were in

- Seen: the CI run of cf67df5 (clean clone, empty HOME, 2026-12-25) ended SIGNOFF PASS for
  both configurations but took 52 min 41 s against the 45-minute limit. Its weights runs took
  37 to 38 s of CPU time a conversion, against 26 to 29 s in the CI run of d14f259, started six
  minutes in behind the 60 runs of the rows before them, and the faults check took another 9
  minutes.
- Cause: the fifteen model runs, the dc_codes parameter runs and the flow on two cores ran
  beside the weights runs at first, and every weights conversion ran at `reltol=1e-4` from
  start to end, where only the decision that the search reads needs it.
- Fix: the weights bench runs its conversions at the default tolerance and only the
  comparator's evaluation in cycle 14 at `reltol=1e-4`, as the parameter run does
  (`Converter(decision_reltol=...)`), and the flow bench runs on one core. A conversion then
  took 15 to 18 s of CPU time at tt alone (scratch profile, 2026-12-25). In scratch searches on
  the header and extracted cells of that CI run, the thresholds of FORCE[9:1] = 256, 255, 128
  and 127 lay within 0.125 LSB of the full-tolerance ones at tt and ss_cold, two steps of the
  search's 0.0625 LSB interval. The CI run of c0376fe then took 33 min 0 s, its weights runs 18
  to 20 minutes at 18.2 to 19.8 s of CPU time a conversion, with the MSB weight error at 0.010,
  0.083 and 0.009 LSB (0.082, 0.059 and 0.024 LSB at the full tolerance in the CI run of
  cf67df5).

## Logic bench's tolerance let every code through

- Seen: while the self-checking bench was written, its rule allowed a one-code miss wherever
  the input lay within four noise sigmas of a threshold. With the nominal test case's 0.25 mV of
  noise, four sigmas (1.0 mV) exceed half an LSB (0.977 mV), so every input was inside the rule,
  and a controller with its LSB stuck at 0 would have passed those checks.
- Cause: the rule bounds each miss, not their number.
- Fix: `model/kaistep_logic_tb.sv` also counts the one-code misses and fails when they exceed
  their expected number, summed from each input's Gaussian tail, plus four of its square roots
  and three. The clean controller gave 31 against 35.3 expected. On scratch copies of the RTL
  (2026-12-25, not kept) an LSB stuck at 0 gave 13 failures, and FORCE one cycle late gives the
  25 of the planted fault.

## Linearity script had no folder for its figures

- Seen: `scripts/linearity.py --figures build/l7-lin ...` on the parameter files of the CI run of
  cf67df5 printed its table and then stopped with FileNotFoundError on its first PNG.
- Cause: the script wrote into the figures folder without making it.
- Fix: the script makes the folder before it draws.

## Codes near a transition were set by the simulator's tolerance

- Seen: a coherent sine of 64 conversions near Nyquist through the converter deck, with the
  extracted array at tt, gave about 57 dB from a sine fit at ngspice's default reltol of 1e-3 and
  about 60.5 dB at 1e-4, where the model gave 60.5 dB at the same sampling instants. The eight dc
  codes, each half an LSB from its transitions, were exact at both tolerances.
- Cause: at 1e-3 the simulator accepts an error of about 1 mV (reltol times 0.8 V) on the top
  plates, half an LSB, so it sets the decision on any residue within that band. The weights bench
  met the same band at ss_cold (see 'Thresholds at ss_cold lay 0.28 LSB from their ideal plus
  offset').
- Fix: the sine bench (`make sine`) runs the evaluation half of each comparison cycle at 1e-4,
  as the weights bench does. The dc_codes and wakeup decks are plain batch decks with no place to
  switch the tolerance per cycle, so they run whole at 1e-4. The dc_codes deck at tt (eight
  conversions) took 330 s of CPU time against 187 s at 1e-3 with schematic leaves, and 392 s
  against 247 s with the comparator and the driver extracted (ngspice -b on the deck that
  `signoff sim` wrote, 2026-12-25). Both decks still end well before the weights runs, the long
  path of CI.

## Comparator offset samples moved with the array's place in the deck

- Seen: with the lumped array of the offset bench replaced by the extracted array, placed ahead
  of the comparator, the 30 samples at ss_cold gave a sigma of 3.92 mV against 3.01 mV before.
  Samples 1, 2 and 21 moved from -1.60, +6.34 and +7.06 mV to -9.97, -4.90 and -8.52 mV.
- Cause: each sample's seed draws the mismatch of every device in netlist order, so the 1,024
  MIM units of the array took the draws that the comparator's devices had. With the array after
  the comparator the same three samples gave -1.29, +5.95 and +6.67 mV, within 0.4 mV of before,
  which is the array's real effect together with the ramp's 0.72 mV step.
- Fix: the array follows the comparator in the offset deck. The extracted comparator's devices
  come in another order than the schematic's, so its samples are other draws again, and the
  sigma is given afresh for the extracted comparator.

## Drawn comparator decided half a millivolt the wrong way

- Seen: the first drawn comparator passed DRC and LVS, but its decision-time bench at
  ±0.5 mV on the extracted array found both copies deciding the same way at tt. The offset deck
  on nominal devices at ss_cold gave +0.82 mV on the extraction against +0.16 mV on the
  schematic.
- Cause: clki coupled 0.174 fF to latp and 0.105 fF to latn where the two latch nets crossed
  near the axis. The clock falls by the whole supply at the start of evaluation and kicks the
  latch nodes apart just as the latch starts. Making only the couplings of latp and latn
  symmetric in the extracted netlist took the offset to +0.09 mV, while making intp and intn,
  INP and INN or setp and setn symmetric changed nothing.
- Fix: the latch crossing was redrawn as an exact mirror image, latp and latn crossing on the
  axis in met1 and met2, with the clki strap doubled in met2 over the crossing so that it faces
  both alike (clki to latp and latn 0.173 and 0.176 fF). The same deck gives +0.09 mV at ss_cold
  and -0.47 mV at tt on the extraction, against +0.16 and -0.39 mV on the schematic. The input
  pair's own couplings still differ by up to 0.15 fF (intp and intn to VSSA 3.65 and 3.51 fF),
  which the same symmetrising of the extracted netlist showed to move the offset by less than
  0.01 mV.

## Noise deck's held copy stopped on the extracted comparator

- Seen: with the extracted comparator, comparator_noise and the noise deck of the parameter run
  stopped in their first transient step ('Timestep too small' within 1e-13 s, at xheld.clkb,
  at vfreebot or at the held pair's body) and gave no figure: at tt and 27 °C in the dc_codes
  run of a trial CI run, and at ss_cold and 85 °C under `signoff sim`. Any small change to the
  deck (a 50 ohm clock resistor, another hold level, another integration method) moved the
  failure to another corner, and a run of the same deck outside signoff passed.
- Cause: the held copy's integration nodes hang on 1 H inductors, which carry the pair's 5 uA.
  In the first femtoseconds of the transient any change of that current is a large voltage on
  the inductor, and with the extraction's coupling capacitors the first step did not converge.
  With the inductors replaced by 1 mohm resistors the failing run went through. At first the
  holds started at 0 V, where the latch NMOS conducted 0.44 mA from the held latch nodes.
- Fix: the inductors are 1 nH in the transient and are set to 1 H (alter) before the held
  operating point and the noise analysis, and the holds start at the supply. The held copy's
  outputs are loaded with 10 fF like every other comparator output. All three corners at 85 °C
  and at the parameter run's own temperatures passed on the schematic and on the extraction,
  and the schematic's figures are those of the deck before (0.267 mV at tt, 85 °C).

## Parameter run read the drawn comparator before it had decided

- Seen: in the faults check of a trial CI run (commit a3b2b04), the model bench of the fault
  drivers_16_32_swapped stopped at ss_cold, sample 1, with 'the comparator's output is undecided
  at 0.960 V' in the parameter run's offset bisection. The row then had no figure there, so the
  fault was not counted as caught. The same sample without the fault had passed.
- Cause: each comparison of the bisection evaluated for 15 ns and was read 13 ns after the
  clock fell. The drawn comparator takes 12.0 ns at 0.5 mV at ss_cold against 8.5 ns for the
  schematic, and the bisection's last steps leave well under 0.05 mV, so a decision could still
  be resolving when it was read. Which sample meets such a residue is a matter of the run's
  exact step history.
- Fix: the bisection's comparisons take a whole clock period, 31.25 ns of reset and 31.25 ns of
  evaluation as in a conversion. The fault's five samples at ss_cold then all gave 31.2 dB, and
  the parameter runs took 43 to 51 s of CPU time with five side by side.

## Kit-drawn transistors of different widths could not share a contact

- Seen: with the driver's transistors drawn by the kit's device procedures in place of plain
  paint, two columns of the logic row failed licon.2 in both DRC decks.
- Cause: the kit draws each diffusion contact array to its own device's width, so two devices
  of different W sharing one source or drain column laid two cut arrays that did not line up.
- Fix: transistors of different W never share a contact. The two columns are split, with a
  diffusion break between them, which widened the driver from 16.28 to 17.68 µm. DRC, LVS and
  the driver's own settling row (9.2, 20.0 and 12.7 ns) gave the figures of the plain-paint
  drawing.

## Sine bench's first cut changed a normal conversion's tolerance

- Seen: a regression run of the stepped converter against the previous commit, one conversion
  at 0.3 V at tt with `decision_reltol=1e-4`, gave code 665 against 664.
- Cause: the first cut applied the decision cycles of `Converter.decide` to `convert` as well,
  so a caller that set a decision tolerance for its test-mode searches also changed its normal
  conversions. No committed caller did both, but the behaviour had moved.
- Fix: `convert` takes its own `comparison_cycles`, empty unless given, and the sine bench names
  cycles 5 to 14. The same regression run then gave identical codes, decisions and time points.

## Driver copies mirrored against the left edge fail capm.11

- Seen: Magic's full rules on three driver copies, two side by side the same way round and one
  mirrored against the right edge, found nothing. A copy mirrored against the left edge failed
  capm.11 (MIM capacitor to unrelated met3 under 1.34 µm).
- Cause: the bootstrap capacitor's capm sits 0.44 µm from the cell's left edge.
- Fix: none in the cell yet. The level that places the twenty drivers (the macro) must abut them
  the same way round or mirrored on their right edges, or the capacitor must move away from the
  left edge first.

## Bootstrap's first drawing shorted cap_bot and pass_gate to VSSA

- Seen: LVS of the first drawn bootstrap joined cap_bot and pass_gate to VSSA, while the same
  gate matrix had drawn the driver correctly.
- Cause: the matrix placed each transistor at half its width from the row's edge, and Tcl's
  `/` divides integers when the width is written as 1 or 3. M5 (W = 1) was placed 0.5 µm low,
  onto the VSSA tap, and M3 (W = 3) 0.5 µm off its row. Every width in the driver is written
  with a decimal point, so the driver was never hit.
- Fix: the shared matrix (`layout/matrix.tcl`) divides by 2.0. The driver's GDS is unchanged by
  it (XOR of both drawings empty on every layer).

## Bootstrap's shared gates left poly notches and crowded mcon

- Seen: Magic's full rules found poly.2 where a gate shared by the NMOS and PMOS rows changed
  from 0.15 to 0.25 µm, and mcon.2 and ct.2 between a gate contact and the next contact column
  of the same net, 0.34 µm apart on one track.
- Cause: the matrix joined the two lengths in the channel's middle, which in the bootstrap's
  five-level channel lies beside a contact pad, and it put an mcon on every member of a net.
- Fix: the matrix takes `joint pad` to change the length at the gate's own contact, and members
  of a net closer than mcon.2 allows share one mcon through an li bridge. The driver and the top
  switch keep the middle joint, and neither drawing changed.

## Top switch's capacitor lost its top plate

- Seen: LVS of the first drawn top switch split cap_top from the MIM's top plate. Magic's log
  held only '1 problems occurred' from GDS output, and the script had still written the GDS.
- Cause: the via3 at the top-plate landing was painted at its 0.2 µm cut size, and Magic's
  via3 must be painted with its enclosure (0.32 µm), as the driver paints it. Magic wrote no
  cut there.
- Fix: the via3 is painted 0.32 µm square. LVS matches.

## Top-switch bench quantised its residual at 0.1 µV

- Seen: the residual differential top-plate offset came out in steps of 0.1 µV, and a second run
  of the same deck under `ngspice -b` failed its param measures with 'insertnumber: fails'.
- Cause: measures in a control block keep seven digits, so two plate voltages near 0.8 V taken
  apart and subtracted lose everything below 0.1 µV. A control block that runs the analysis
  beside a `.tran` card also runs it twice, and a `save` there dropped the vectors that `par()`
  builds.
- Fix: the deck measures a `let` vector of the difference itself, in the control block, with no
  `save`. The bootstrap's deck keeps only `set num_threads=1` in its control block for the same
  reason. At tt a tolerance of 1e-6 or a 0.05 ns step moved the residual by under 1 %, and
  1e-4 by 7 %, so the deck runs at 1e-5.

## Input switches mirrored about their bottom edge had taps too close

- Seen: Magic's full rules on copies of the input switch mirrored about the bottom edge, so that
  they share the VSSA rail, found diff/tap.3 with the two taps 0.26 µm apart.
- Cause: the tap's diffusion ran to 0.13 µm from the cell's bottom edge.
- Fix: the tap keeps 0.135 µm from the bottom edge. Copies side by side and mirrored about the
  bottom edge pass. Mirrored about the top edge the BOT straps would short, so the level above
  must not place them so.

## Converter benches' time-outs were under three times their run time

- Seen: in the CI run of c3912c6 dc_codes took 10.0 to 10.8 minutes against its time-out of 20,
  and weights 18.4 to 20.8 minutes against 50. Neither timed out, but a machine half as fast, or
  a CI run sharing one, would have stopped them.
- Cause: the time-outs were set from the CI run of f074460 (7.9 and 20.1 minutes), and this
  session's machine ran the same dc_codes deck about a fifth slower (486 s of CPU time against
  392 s), on top of the 2 % that the three drawn leaves add.
- Fix: dc_codes 35 minutes and weights 65, at least three times the slowest run of that CI run.

## Crossing target refused the input switch's deck

- Seen: the first `make crossings` with the drawn leaves' own benches stopped before any run with
  'the deck of bench input_switch_resistance never uses {vdd}'.
- Cause: the switch has no supply, and signoff refuses such a deck unless a row reading it gives
  the reason. The leaf's own configuration has that row, the crossings configuration had none.
- Fix: the input switch's own row, with its reason, stands in `corners/kaistep_crossings.toml`
  too. The target then exited 0.

## One conversion of `make` ran on three schematics

- Seen: reading `scripts/convert_once.py` after the CI run of c3912c6, its netlist still took the
  bootstraps, the input switches and the top switch from their xschem netlists, although every
  configuration simulated their extractions.
- Cause: the script lists its leaves itself, and the list was not touched when the three were
  drawn.
- Fix: every leaf comes from `build/extracted`. One conversion of +300 mV at tt gave code 665,
  the ideal code, in 64 s.

## Bootstrap's gate screen came too close to the top-plate landing

- Seen: with the met3 screen on VSSA added over the bootstrap's core, both DRC decks failed
  once (m3.3cd in KLayout, met3.3d in Magic) at the capacitor's top-plate landing.
- Cause: the screen is wider than 3 µm, so it must keep 0.4 µm from other met3, not 0.3 µm,
  and it stopped 0.35 µm short of the landing.
- Fix: the screen stops at y = 11.50 µm, 0.45 µm short of the landing and 2.45 µm short of
  capm. The bootstrap's row moved from 1.484 to 1.482 V at ss_cold.

## Drawn bootstrap and top switch failed small DRC rules

- Seen: on the first drawings, Magic's full rules found li.1 and li.c1 slivers in the bootstrap
  where the end columns' rail straps met the tap ends, and licon.9 and psdm.5a in the top
  switch, where two poly contacts sat 0.215 µm from a 1.68 µm PMOS diffusion.
- Cause: the bootstrap's VDDA tap and cap_top well ended short of the end columns, and the top
  switch's logic tracks sat 0.02 µm too close to the PMOS row (a poly contact wants 0.235 µm
  from P diffusion).
- Fix: the tap and the well are wider, and the top switch's logic tracks moved up 0.05 µm. Both
  pass Magic's full rules and the KLayout deck.

## Input switch's row was refused for its missing supply

- Seen: the first `signoff run signoff/kaistep_input_switch.toml` stopped with 'the deck of
  bench input_switch_resistance never uses {vdd}'.
- Cause: the switch has no supply of its own, and signoff wants a row over such a deck to say so.
- Fix: the row carries its reason, as the array's row does.
