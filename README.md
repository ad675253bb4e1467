# Kaistep

Kaistep is a 10-bit, 1 MS/s fully differential SAR ADC macro on SKY130 (sky130A) for a wearable
chip that powers it down between bursts. Each side samples the input on the bottom plates of one
array of 512 cap_mim_m3_1 units, switched with dual-reference (VCM-based) switching, so the first
comparison needs no switching and each of the nine groups moves exactly once a conversion. A
StrongARM comparator with an SR output latch decides, and a SystemVerilog controller runs the
16-cycle conversion, power-down and a test mode that forces a code and reports each decision, so
that a production tester can recover the four MSB weights.

Every analog block is built in transistors, and every one of the six analog leaves is drawn and
extracted, so every converter bench simulates the whole analog core extracted (the extracted
core). A
behavioural model in Python and in real-number SystemVerilog takes its weights, offset and noise
from transistor runs at each corner and mismatch sample, and gives the SNDR near Nyquist. The
controller has its own self-checking bench and reset test and goes through the stock OpenROAD
flow. `doc/datasheet.md` is the macro's datasheet.

## Block diagram

```
            1 kohm
  INP ---/\/\---+                         VREFP VREFM VCM
                |                             |     |    |
          [input switches]<--[bootstrap P]   [drivers, 10 a side]
                |                             |
                +--------> bottom plates of [DAC P: 256 128 ... 1 + dummy] --> TOPP --+
                                                                                       |
                                                       [top switch to VCM] ----------- +--> [comparator] --> OUTP/OUTN
                                                                                       |
                +--------> bottom plates of [DAC N: 256 128 ... 1 + dummy] --> TOPN --+         |
                |                             |                                                |
          [input switches]<--[bootstrap N]   [drivers, 10 a side]                               |
                |                             ^                                                |
  INN ---/\/\---+                             |                                                v
                           TRACK TOPSW HIZ CHGEN CMPEN UP[8:0] DN[8:0] <---- [kaistep_sar (SystemVerilog)]
                                                                              ^  CLK PD TM FORCE[9:0]
                                                                              v  CODE[9:0] DONE DEC
```

| Block | Source | Contents |
|---|---|---|
| kaistep_dac | `xschem/kaistep_dac.sch`, typed out by `scripts/gen_dac.py`; drawn by `layout/kaistep_dac.tcl` | 512 units of 2.21 µm x 2.21 µm a side as separate instances, groups of 256 to 1 and one dummy unit |
| kaistep_bootstrap | `xschem/kaistep_bootstrap.sch`; drawn by `layout/kaistep_bootstrap.tcl` | constant-Vgs bootstrap, one a side, driving that side's input switches |
| kaistep_input_switch | `xschem/kaistep_input_switch.sch`; drawn by `layout/kaistep_input_switch.tcl` | bootstrapped NMOS switch from the input to one group, the same W = 4 µm in every group (20 instances) |
| kaistep_driver | `xschem/kaistep_driver.sch`; drawn by `layout/kaistep_driver.tcl` | tri-level bottom-plate driver with break-before-make and an NMOS VCM switch bootstrapped to VCM + VDDA; one cell for all twenty instances |
| kaistep_top_switch | `xschem/kaistep_top_switch.sch`; drawn by `layout/kaistep_top_switch.tcl` | top plates to VCM and P-to-N short, bootstrapped NMOS |
| kaistep_comparator | `xschem/kaistep_comparator.sch`; drawn by `layout/kaistep_comparator.tcl` | clock gate, StrongARM with an NMOS LVT input pair, SR output latch |
| kaistep_analog | `spice/kaistep_analog.spice` | the analog level above the leaves: every analog instance, with every controller line a port, the dummy drivers' lines and both top plates included |
| kaistep_core | `spice/kaistep_core.spice` | kaistep_analog and the controller's d_cosim instance (`spice/kaistep_ctrl.spice`), the dummy drivers' lines tied low |
| kaistep_sar | `rtl/kaistep_sar.sv` | controller; in ngspice it runs in d_cosim (Icarus) |
| model | `kaistep/model.py`, `model/kaistep_adc.sv` | the converter's equations in Python, and the analog part in real-number SystemVerilog driven by kaistep_sar |

## DAC array layout

![DAC array](doc/kaistep_dac_layout.png)

`layout/kaistep_dac.tcl` draws the array in plain paint in Magic (`make layout` writes
`build/gds/kaistep_dac.gds`, and `make layout-png` the picture above through
`layout/plot_dac.py`). Both sides share one array of 32 x 32 units, P and N in alternate
columns, inside a ring of units whose plates are both on VSSA. Each group is built from pairs
of units placed point-symmetrically about the centre, so every group's centroid lies on its
side's centroid, and every row holds units of all four MSB groups. The script checks the unit
counts and centroids and stops if either is wrong.

The row pitch of 3.69 µm is the unit plus capm.2b (1.2 µm between MIM bottom plates) and capm.3
(0.14 µm of met3 around capm). The column pitch of 5.13 µm adds a channel of six met2 tracks, on
which each group's bottom plates join, so no bottom-plate wire runs under a top plate. Each
column's top plates join on a met4 strap, the P straps on a met5 bus at the top edge and the N
straps at the bottom edge. A met4 screen on VSSA covers the channels and reaches 10 µm past each
met5 bus, and a met2 guard on VSSA runs between each channel and the next column. They keep
every group's coupling to the other side's top plate under 0.08 fF (0.076 fF at most, printed
by the weights runs of the CI runs of f024804 and c3912c6; design notes, 'Drawn array coupled each side's
bottom plates to the other top plate'). The cell is 172.05 µm x 146.06 µm (25,130 µm², the
area figure of `signoff/kaistep_dac.toml` in the same run).

`signoff/kaistep_dac.toml` judges the drawn array alone: DRC in Magic's full rules and the
kit's KLayout deck, LVS against the schematic, the extraction, and one own row, the largest
ratio error of any group against its nominal weight (each side, and the pair as the converter
switches it) on the extracted array at each corner. Its planted fault wires one unit of the
group of 64 to the dummy's net and must fail LVS.

## Leaf layouts

![Comparator](doc/kaistep_comparator_layout.png)

Each of the five leaves besides the array is drawn by one short script, `layout/NAME.tcl`
(`make layout`, and `make layout-png` for the pictures in `doc/` through `layout/plot_leaf.py`).
Every transistor and MIM capacitor is a cell of the kit's own Magic device procedures
(`magic::gencell_makecell` on `sky130::sky130_fd_pr__*`), placed at its centre. Wires, gate and
via contacts, taps, wells and labels are plain paint. The driver, the bootstrap and the top
switch lay their logic out as one gate matrix, two rows on shared columns with a channel of met1
tracks between them (`layout/matrix.tcl`). Every script labels each internal net with its
schematic name, so benches probe and set the extraction as they do the schematic. One cell
serves every instance.

| Leaf | Size | Matching and care |
|---|---|---|
| kaistep_comparator | 22.50 µm x 24.00 µm | mirrored about the input pair's axis; pair as four 5 µm fingers A B B A with a dummy finger at each end; latch, reset and set devices mirrored; clock lines at the far edges; 8.2 µm x 6.4 µm left empty above the pair for a second pair |
| kaistep_driver | 17.68 µm x 13.60 µm | logic in one double row, output switches along the top edge where BOT leaves on a short met2 strap; VREFP, VREFM and VCM edge to edge on met3 |
| kaistep_bootstrap | 23.86 µm x 36.15 µm | the 22 µm x 22 µm capacitor over the full width, the 20 transistors in one strip below; GATE on one 3.2 µm met1 track from M6 to M2 with no other net beside it, under a met3 screen on VSSA, and leaving beside VIN at the bottom edge |
| kaistep_top_switch | 14.40 µm x 18.26 µm | MSP and MSN mirror images about one axis with MSH on it, on one diffusion VCM, MSP, TOPP, MSH, TOPN, MSN, VCM; the gate reaches them by mirror-image routes and TOPP and TOPN leave on mirrored pins, 4 to 15 µm from every clocked net |
| kaistep_input_switch | 1.50 µm x 3.60 µm | two 2 µm fingers at the kit's minimum diffusion, BOT on the shared inner strip (0.58 µm² of junction) and VIN on the outer two; gate contacted once above the diffusion; VSSA tap in the cell |

The comparator's first drawing coupled clki 0.07 fF more to latp than to latn where the latch
nets cross, which alone moved the offset on nominal devices from +0.16 mV to +0.82 mV at ss_cold
(design notes, 'Drawn comparator decided half a millivolt the wrong way'). The redrawn crossing
gives +0.09 mV there and -0.47 mV at tt, against the schematic's -0.39 mV (the offset deck on
nominal devices, run outside signoff on the extraction, 2026-12-25). The top switch's TOPP and
TOPN extract alike to the last digit (0.217 fF each to VCM, 0.054 fF to its gate, no coupling to
TOPSW or its buffers, in the netlist of `make extract`, 2026-12-26).

Copies abut as the analog level will place them. Drivers abut side by side the same way round or
mirrored against the right edge; mirrored against the left edge the bootstrap capacitor comes
within capm.11 of the neighbour's met3. Input switches abut side by side, joining VSSA, VIN and
GATE, or mirrored about their bottom edge (shared VSSA), in Magic's full rules; mirrored about
their top edge their BOT straps would short.

Each leaf has its own configuration of kind analog (`signoff/NAME.toml`): DRC in Magic's full
rules and the kit's KLayout deck, LVS, the extraction, and one own row on the leaf alone at tt,
ss_cold and ff_hot:

| Leaf | Own row | Bench |
|---|---|---|
| kaistep_comparator | decision time at 0.5 mV differential each way, CLK falling to OUTP or OUTN at half supply | `benches/comparator_decision.sp`, both sides of the extracted array on the inputs |
| kaistep_driver | settling of a group of 256 kit units to 0.25 LSB, up and down, from empty bootstraps | `benches/driver_settling.sp` |
| kaistep_bootstrap | least V(GATE) - V(VIN) at the end of tracking, the input at VREFM, VCM and VREFP | `benches/bootstrap_drive.sp`, from an empty capacitor, the side's ten switch transistors and their groups of kit units on GATE |
| kaistep_top_switch | differential top-plate step as TOPSW falls, bottom plates at +0.5 V and -0.5 V differential | `benches/top_switch_residual.sp`, both sides of the extracted array on the plates, at `reltol=1e-5` |
| kaistep_input_switch | largest on-resistance for VIN from VREFM to VREFP, gate 1.2 V above VIN | `benches/input_switch_resistance.sp` |

The bootstrap's bound is the drive at which the input switch's row is taken, so the two rows
together bound the switch's resistance in the converter.

## Model

The model is the converter's charge equations with ten weights a side, a gain a side, the
comparator's offset and its noise (`kaistep/model.py`). Each comparison adds a Gaussian draw
from a fixed seed. Its parameters come from one parameter run of kaistep_analog at the bench's
corner and mismatch sample (`kaistep/parameters.py`), with the controller lines driven by
sources with 0.3 ns edges:

- Each of the ten groups of each side, the dummy included, is moved from VCM through its own
  driver, and each weight is 1024 times its top-plate step over the sum of the side's ten steps.
  The top-plate parasitic then divides out, as it does in the converter, and a wiring slip in
  kaistep_analog moves the weights.
- The gain of a side is the sum of its steps over the bottom-plate swing (0.926 at tt, 0.938 at
  ss_cold and 0.912 at ff_hot in the weights runs of the CI run of c3912c6).
- The comparator's offset is found by a bisection on the held top plates, moved through two
  100 fF bench capacitors, and referred to the input by the gain. Each comparison takes a whole
  clock period, as in a conversion.
- The noise is the comparator_noise deck's `.noise` estimate at the same corner on nominal
  devices, referred to the input by the gain.

The model bench runs the parameter run and then a 4096-point coherent sine of 2047 cycles
(499.76 kHz at 1 MS/s) at -0.5 dBFS, and gives the SNDR with offset and gain fitted out, for
five mismatch samples at each corner. `model/kaistep_adc.sv` holds the same equations in real
numbers, driven by the controller's RTL (`model/kaistep_adc_top.sv`). dc_codes runs both models
on its eight sampled inputs with that corner's parameters and prints their largest code
difference from the transistors, and the weights bench prints the model's threshold for each of
its nine forced codes beside the transistors'.

## Controller

`model/kaistep_logic_tb.sv` checks the controller with the real-number model around it: random
and edge inputs against the ideal code (a one-code miss is allowed within four noise sigmas of a
threshold, and the count of such misses is held to its expected number), over-range inputs,
test mode (CODE equal to FORCE, and DEC against the model's decision in each of cycles 5 to 14),
PD asserted in every cycle of a conversion and TM changed in every cycle, each followed by whole
conversions that must be right. `model/kaistep_reset_tb.sv` samples every output bit after each
clock edge through reset and power-down, with the clock running and stopped, and counts unknown
values. `benches/logic.py` runs both in Icarus.

`flow/run.sh` takes `rtl/kaistep_sar.sv` through the stock ORFS flow on sky130hd at 16 MHz
(`flow/config.mk`, `flow/kaistep_sar.sdc`), with the slow (1.60 V, 100 °C) and fast
(1.95 V, -40 °C) Liberty as its corners and a 5 % derate on cells and nets. `flow/report.tcl`
then loads the routed design with each corner's Liberty in its own session for the worst setup
and hold slack, and reports the power at the typical Liberty with the switching activity of the
routed netlist simulated over 300 conversions (`flow/activity_tb.sv`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V, and ground |
| VREFP, VREFM, VCM | reference | 1.3 V, 0.3 V and 0.8 V; full scale is 2 V peak-to-peak differential |
| INP, INN | input | differential input around VCM, driven through 1 kohm |
| CLK | input | 16 MHz, 16 cycles a conversion |
| PD | input | power-down, asserted asynchronously, released on CLK through two flops |
| TM, FORCE[9:0] | input | test mode and the forced code (FORCE[0] is ignored) |
| CODE[9:0], DONE | output | offset-binary code, loaded on the DONE cycle and held |
| DEC | output | in test mode, the comparator's decision of the current cycle |

## Results

Every converter figure below simulates the whole converter on transistors with every analog leaf
drawn and extracted (`signoff extract` of their GDS, capacitance only): the array, the comparator,
the driver, the bootstraps, the input switches and the top switch. The netlist column calls this
"extracted core". The wiring of the level above the leaves (kaistep_analog) is not drawn yet, so
its parasitics are in no figure. The comparator rows run the extracted comparator alone with both
sides of the extracted array on its inputs, the leaves' own rows run their extraction alone, and
the model's figures come from the model with the parameters of a transistor run of that kind at
the same corner and sample. The rows' figures come from the CI run of commit c3912c6 (`.ci/run`
on a clean clone under /work with an empty HOME, 2026-12-26), which ended SIGNOFF PASS for
`signoff/kaistep.toml` and for the six drawn leaves' configurations (`signoff/kaistep_dac.toml`,
`_comparator`, `_driver`, `_bootstrap`, `_top_switch` and `_input_switch`), with all four planted
faults caught. Analog power and comparator offset at ss_cold and ff_hot, which their rows take at
tt only, come from the same run's dc_codes and from `make offset-corners` (2026-12-25, on the same
drawn comparator and its bench, which no change since has touched). Power is the sum over VDDA,
VREFP, VREFM and VCM of voltage times average current. `doc/datasheet.md` gives the same figures
with their conditions.

| Row of the specification | Limit | Netlist | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| dc_code_error_tt, eight dc conversions | 2 LSB at tt | extracted core | 0 LSB | | | met |
| dc_code_error, eight dc conversions | 3 LSB | extracted core | 0 LSB | 0 LSB | 0 LSB | met |
| wakeup_error, second code after PD falls | 2 LSB | extracted core | 0 LSB | 0 LSB | 0 LSB | met |
| analog_power at 1 MS/s | 40 µW at tt (25 µW stretch) | extracted core | 19.97 µW | 17.89 µW | 22.83 µW | met |
| powerdown_current | 200 nA | extracted core | 0.86 nA | 0.50 nA | 7.76 nA | met |
| comparator_offset_sigma, 30 fixed seeds | 6 mV | comparator extracted, extracted array on its inputs | 3.26 mV | 3.32 mV | 3.45 mV | met |
| comparator_noise at 85 °C, .noise estimate | 0.6 mV | comparator extracted, extracted array on its inputs | 0.240 mV | 0.219 mV | 0.254 mV | met |
| sndr_model near Nyquist, least of five samples | 56 dB (59 dB stretch) | model | 60.80 dB | 61.00 dB | 60.47 dB | met |
| msb_weight_error through test mode | 0.3 LSB | extracted core | 0.041 LSB | 0.011 LSB | 0.023 LSB | met |
| model_agreement, eight dc conversions | 1 LSB | model against extracted core | 0 LSB | 0 LSB | 0 LSB | met |
| sv_model_agreement (stretch) | 1 LSB | SV model against extracted core | 0 LSB | 0 LSB | 0 LSB | met |
| logic_bench_failures, logic_reset_unknowns | 0, 0 | RTL with the SV model | 0, 0 | | | met |
| flow_route_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | routed controller, slow and fast Liberty | 0, 2.764 ns, 0.159 ns | | | met |

The converter has also converted a sine on transistors (`make sine`, 2026-12-26, on the extracted
core of commit c209692). A coherent sine of 31 cycles in 64 conversions (484.4 kHz) at
-0.5 dBFS, with every comparison's evaluation at `reltol=1e-4`, gives the SNDR of a sine fit on
the transistors' codes and on the model's codes at the same sampling instants:

| Sine near Nyquist, 64 conversions | Netlist | tt | ss_cold |
|---|---|---|---|
| SNDR, sine fit on the transistors' codes | extracted core | 61.92 dB | 62.01 dB |
| SNDR, sine fit on the model's codes | model | 60.33 dB | 61.57 dB |

Sixty-four points give the SNDR to about a dB, which is the scatter between the two. The
model's input is the source's differential at the top switch's opening, while the bottom plates
trail the source through 1 kohm and the input switch by 8.75 ns at tt and 10.30 ns at ss_cold, so
individual codes differ by up to 13 and 16 LSB near Nyquist. A pure delay leaves the sine fit
unchanged, and with the model's input taken that much earlier the codes agree within 1 LSB
(the bench's own lines). With the bootstraps and switches as schematics (`make sine` of
2026-12-25) the trail was 9.12 and 10.85 ns and the transistors' SNDR 61.17 and 61.62 dB.

The controller's power at 16 MHz, from the flow's routed netlist with the activity of 300
simulated conversions at the typical Liberty, is 78.1 µW, so the macro takes 100.9 µW at ff_hot,
where the model's SNDR is least (60.5 dB, ENOB 9.75). The Walden figure of merit there,
P / (2^ENOB fs), is 117 fJ a conversion step, of which the analog part is 26.5 fJ.
The controller's 403 cells, taps included, are 3,256 µm² of cell area in a core of 8,175 µm²
(the flow bench of the same run).

The project's own rows, from the same CI run:

| Own row | Bound | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| controller outputs over the first 100 ns of dc_codes, wakeup and powerdown, summed | at most 0.1 V | extracted core | 0 V | 0 V | 0 V |
| least bootstrap charge at the second tracking after a wake from empty, against settled | at least 95 % | extracted core | 99.79 % | 99.83 % | 99.48 % |
| least distance of a threshold from its search window's end | at least 0.5 LSB | extracted core | 3.91 LSB | 3.97 LSB | 3.97 LSB |
| largest difference of the model's threshold from the transistors' over the weights bench's nine forced codes | at most 0.5 LSB | model against extracted core | 0.071 LSB | 0.051 LSB | 0.070 LSB |
| settling of the group of 256 to 0.25 LSB, up and down, from empty bootstraps | at most 25 ns | driver extracted, 256 kit units | 12.0, 12.7 ns | 18.8, 20.0 ns | 8.2, 9.2 ns |
| decision time at 0.5 mV differential, slower way (`signoff/kaistep_comparator.toml`) | at most 15 ns | comparator extracted, extracted array on its inputs | 8.59 ns | 12.04 ns | 6.79 ns |
| settling of the group of 256, slower of up and down (`signoff/kaistep_driver.toml`) | at most 25 ns | driver extracted, 256 kit units | 12.7 ns | 20.0 ns | 9.2 ns |
| largest ratio error of a group of the array against its nominal weight: P side, N side, the pair (`signoff/kaistep_dac.toml`) | at most 0.25 LSB | extracted array alone | 0.014, 0.013, 0.008 LSB | 0.011, 0.011, 0.007 LSB | 0.017, 0.016, 0.010 LSB |
| least boosted gate drive V(GATE) - V(VIN) at the end of tracking, input at VREFM, VCM and VREFP (`signoff/kaistep_bootstrap.toml`) | at least 1.2 V | bootstrap extracted, ten switch transistors and their groups of kit units on GATE | 1.629 V | 1.482 V | 1.768 V |
| largest on-resistance for VIN from VREFM to VREFP, gate 1.2 V above VIN (`signoff/kaistep_input_switch.toml`) | at most 1 kohm | input switch extracted | 502 ohm | 588 ohm | 445 ohm |
| differential top-plate step as TOPSW falls, bottom plates at ±0.5 V differential (`signoff/kaistep_top_switch.toml`) | at most 977 µV | top switch extracted, extracted array on the plates | 0.096 µV | 0.049 µV | 0.157 µV |

The comparator's decision-time bound is half the 31.25 ns evaluation phase, which leaves room
for the controller's setup and for inputs far below 0.5 mV. The schematic took 6.0, 8.5 and 4.9
ns, and the extraction's wiring slows it by about 40 % (its integration time at 85 °C grows
from 4.0 ns on the schematic to 5.3 ns at tt in comparator_noise, `signoff sim --schematic` and
the CI run of f074460). The
driver's bound leaves 6 ns of the 31.25 ns high phase for the controller's clock-to-output delay
and margin, and the extracted driver settles as its schematic did (19.3 and 21.3 ns at ss_cold).

The bootstrap's bound is the drive at which the input switch's row is taken. The schematic gave
1.646, 1.499 and 1.785 V without its estimated wire loads, and the drawn cell's wiring on GATE (4.8
fF with its met3 screen in the netlist of `make extract`, 2026-12-26, against the 10 fF once
estimated) takes 17 mV of it at each corner. The
input switch's bound is the pin's own 1 kohm: a full-scale step must settle to a quarter of an LSB,
7.6 time constants, in the 312.5 ns up to the sampling instant, which the pin (7 ns at ss_cold) and
the switch into the group of 256 would meet up to 9.7 kohm, so at 1 kohm the source, not the
switch, sets the tracking. The schematic gave 539, 616 and 486 ohm, and the extraction reads 4 to 9
% lower. Magic writes the two fingers as two devices without the schematic's nrd and nrs, and the
schematic without them gives 545 ohm at ss_cold against 588 ohm extracted; we did not trace the
other 43 ohm. The top switch's bound is half an LSB, because the step adds to the comparator's
offset. On the schematic, whose halves are identical, it came out at 0.098, 0.053 and 0.158 µV, all
from the array's own asymmetry (the same deck with ideal equal 5.8 pF loads in place of the array
gave 7e-9 µV at tt), and the drawn halves extract alike to the last digit, so the row reads the
array and no asymmetry of the cell. The schematic figures of the three leaves are from `signoff sim
--schematic` on their own benches (2026-12-26).

The bound of the model's thresholds is half an LSB, because the dc inputs sit at mid-code, half
an LSB from both of their transitions, so a model within it converts them to the transistors'
codes. The parameter run's offset on nominal devices (-0.112, -0.092 and -0.125 LSB at tt,
ss_cold and ff_hot) and the weights bench's through the converter (-0.031, -0.031 and -0.094
LSB) differ by at most 0.08 LSB.

The eight dc conversions give codes 5, 100, 300, 511, 512, 700, 900 and 1018, each the ideal
code, at every corner, and both models give the same codes. The first conversion after a wake
from empty bootstrap capacitors is not valid (codes 255, 511 and 0 at tt, ss_cold and ff_hot,
against 900), so the first code after PD falls must be discarded; the second is exact. The
weights bench runs the comparator's evaluation in cycle 14, the decision that its search reads,
at `reltol=1e-4`, and the dc_codes and wakeup decks run whole at `reltol=1e-4`, because at the
default tolerance a decision on less than about half an LSB is set by the simulator (design
notes, 'Thresholds at ss_cold lay 0.28 LSB from their ideal plus offset' and 'Codes near a
transition were set by the simulator's tolerance'). The comparator noise is an estimate from
`.noise` of the integration stage at its mid-integration bias, because ngspice has no periodic
noise analysis. The model bench takes it at the bench's own corner and temperature on nominal
devices (0.219, 0.169 and 0.278 mV referred to the input at tt, ss_cold and ff_hot). The
analog power at tt is 19.97 µW (VDDA 12.83 µW, references and VCM 7.14 µW), against 19.9 µW
with the bootstraps and switches as schematics (the CI run of f074460) and 16.7 µW with the
comparator and driver schematics too. We put most of the difference to the last figure down to
the twenty drivers' drawn wiring (69 fF a driver in the extraction, against 11 fF of estimated
loads).

Each side of the extracted array is 5.82 pF at tt (7.00 pF at ss_cold, 4.79 pF at ff_hot, from
the weights runs of the same CI run), of which each unit is about 11.4 fF including its own
wiring. The extracted netlist (`make extract`, 2026-12-25) holds 428 fF from each top plate to
VSSA, most of it from the screens, and the parameter run's gain of 0.926 a side at tt is the
share of each top plate's capacitance that samples the input. `doc/yield.md` sizes the unit,
`doc/corners.md` records the crossing corners and the converter under mismatch,
`doc/linearity.md` the model's code-density linearity and long spectra, and
`doc/design_review.rst` lists each review finding with its test or run.

`signoff/pending`, which CI prints, lists what is not built or not met. Every row of the
specification is met with the whole analog core extracted. The noise-shaping mode, the
controller's clock gating, the drawn analog level and the macro are not built, and the parameter
run's CPU time stays listed (below).

## Use

On a fresh machine:

```
make         # installs the Python packages, builds the netlists and the controller, and runs one conversion at typical
make test    # what CI runs: pytest, then signoff run of signoff/kaistep.toml beside the six drawn leaves' configurations
```

While designing, `make sim BENCH=dc_codes CORNER=ss_cold` runs one bench at one corner.
These targets are not run by CI:

| Target | Runs |
|---|---|
| `make layout`, `make layout-png`, `make extract` | the drawn leaves' GDS, their pictures in `doc/`, and their extractions (`build/extracted/NAME.spice`) |
| `make yield`, `make yield-mc` | the unit's sizing by the yield equation, and the Monte Carlo of the array (`doc/yield.md`) |
| `make driver-settling` | each driver group's settling at ss_cold |
| `make offset-corners` | the comparator offset's 30 samples at ss_cold and ff_hot |
| `make sine` | a coherent sine of 64 conversions near Nyquist through the converter at tt and ss_cold, side by side, with the SNDR of the transistors' codes and of the model's |
| `make crossings` | each block's shortest bench and the wake-up deck at the crossing corners (`doc/corners.md`) |
| `make mismatch` | the converter from a wake under three mismatch draws at tt and ss_cold (`doc/corners.md`) |
| `make flow` | the controller through the stock flow into `build/flow`, with the flow bench's figures |
| `make model-corners`, `make linearity` | the model bench at every corner, then code-density INL and DNL and a 65,536-point spectrum of each sample's model (`doc/linearity.md`) |
| `python3 scripts/plot_datasheet.py SPEC` | the datasheet's wake-up codes and power split from a run's `spec/` folder |

The block bench `bootstrap_start` (the sampling front end from empty bootstraps) is in the
configuration for `signoff sim`; no row reads it, so `signoff run` and CI leave it out.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with libngspice and XSPICE d_cosim | every transistor bench; the weights and sine benches step ngspice as a shared library |
| xschem | netlists of the leaf schematics |
| Magic 8.3 with the kit's device procedures, Netgen, KLayout | the drawn leaves' layout, their DRC, extraction and LVS (through signoff), and the layout pictures |
| Icarus Verilog 13 (with its ngspice shim) | the controller inside ngspice, the real-number model, the logic bench and reset test |
| OpenROAD-flow-scripts with Yosys and OpenROAD | the controller's flow on sky130hd, its slack and power |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| Python 3.11 with NumPy, SciPy, Matplotlib and pytest | benches' measurements, the weight search, the yield model, the Python model and the plots |

The controller reaches ngspice through one 14-bit input vector and two output vectors (23 switch
controls, 12 result bits), because the Icarus shim of d_cosim drops ports wider than 32 bits.

## Bench wall times

From the CI run of commit c3912c6 (2026-12-26), with up to eight runs side by side on 8 cores,
each run's time taken from the first and last files written in its folder. `bootstrap_start`,
which CI does not run, is from `signoff sim` (2026-12-26), and the sine from `make sine` of the
same day.

| Bench | Corner | Work | Wall time |
|---|---|---|---|
| dc_codes | each | 8 conversions at `reltol=1e-4`, the parameter run and both models | 10.0 to 10.8 min |
| wakeup | each | 4 conversions after power-down at `reltol=1e-4` | 5.2 to 5.3 min |
| powerdown | each | 2 µs with PD high | 50 to 60 s |
| comparator_offset | tt | one of 30 samples, at `reltol=1e-5` | 37 to 47 s |
| comparator_noise | each | .noise at 85 °C | a few seconds |
| model | each | one of 15 samples: the parameter run, the noise deck and a 4096-point record | 51 to 79 s |
| weights | each | 58 test-mode conversions and the parameter run | 18.4 to 20.8 min (18.3 to 20.5 s of CPU time a conversion) |
| driver_settling | each | 800 ns | 40 to 49 s |
| logic | none | the logic bench and the reset test in Icarus | 1 s |
| flow | none | the stock flow on one core, three report sessions | 2.3 min |
| the drawn leaves' own configurations | all six | DRC, LVS, extraction and own rows of each leaf, and the array's fault, one after another on one core | 4.2 min for the six |
| bootstrap_start | ss_cold | sampling front end from empty bootstraps | 17 s |
| sine | tt, ss_cold | 64 conversions with every comparison at `reltol=1e-4`, and the parameter run | 1,842 and 1,757 s of CPU time for the conversions |

The CPU time of the dc_codes deck alone at tt (eight conversions and the lead-in, `ngspice -b`
with one thread on the deck that `signoff sim` wrote, 2026-12-26) was 497 s with every leaf
extracted and 486 s with the bootstraps, the input switches and the top switch as their
schematics with their estimated wire loads, the two run side by side beside `make sine`. The
three drawn leaves cost about 2 % more, 62 s a conversion against 61 s. The second of the two
is the configuration that took 392 s on 2026-12-25, so this session's machine ran about a fifth
slower than that one. The weights bench, which runs only its decisions at the tight tolerance,
stays the long path.

The parameter run took 38.5 to 77.7 s of CPU time in each of the 21 runs of dc_codes, the model
bench and the weights bench in the CI run of c3912c6, against its budget of one core-minute, so
the item stays in `signoff/pending`. The CI run of f074460 gave 37 to 58 s on the same kind of
run, and alone at tt it took 38 s then, of which reading the models and the netlist is 11 to 17
s (design notes, 'Parameter run cost more than a core-minute').

CI runs the seven configurations in two lines, the converter's with eight jobs and the six drawn
leaves' one after another on one core beside it. In the CI run of c3912c6, `make test` took 40.6
minutes (40 min 33 s) and 180.3 core-minutes of CPU time, as `.ci/run` prints them: the spec
check 31.1 minutes and the faults check 9.1 minutes at its end. The spec check is as long as it
is because signoff starts the runs in the order of the specification's rows, so the three
weights runs, the long path, start only after ten minutes. At that CPU time a machine of 2 cores
would need about 90 minutes, inside CI's 120. The CI run of f074460, with the bootstraps and
switches as schematics, took 37.5 minutes and 157.8 core-minutes. The CI run of abd624d (the
layout scripts' shared procedures, with every GDS unchanged, and documents) gave the same figure
for every row of all seven configurations in 43 min 47 s and 194.1 core-minutes, on the same
machine, with its parameter runs at 44.1 to 86.1 s, so the margin to CI's 45 minutes and 200
core-minutes is thin when the machine runs slow.
