# Kaistep datasheet

Kaistep is a 10-bit, 1 MS/s fully differential SAR ADC macro on SKY130 (sky130A, 1.8 V
devices). Each side samples the input on the bottom plates of an array of 512 MIM units, and
dual-reference switching moves each of the nine switched groups once a conversion, from VCM to
VREFP or VREFM. A StrongARM comparator with an SR output latch decides, and a synchronous
controller runs a 16-cycle conversion from a 16 MHz clock. The macro powers down between
bursts, and its test mode lets a production tester recover the four MSB weights.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog supply and ground |
| VDDD, VSSD | supply | as VDDA | controller supply and ground |
| VREFP, VREFM, VCM | reference | 1.3 V, 0.3 V, 0.8 V | bottom-plate levels; VCM also biases the top plates while tracking |
| INP, INN | input | VCM ± 0.5 V | differential input, 2 V peak-to-peak full scale, driven through 1 kΩ a pin |
| CLK | input | VDDD | 16 MHz, 16 cycles a conversion |
| PD | input | VDDD | power-down, asserted asynchronously, released on CLK through two flops |
| TM | input | VDDD | test mode, sampled at the start of each conversion |
| FORCE[9:0] | input | VDDD | forced code in test mode; FORCE[9:1] set the nine groups, FORCE[0] is ignored |
| CODE[9:0] | output | VDDD | offset-binary code, loaded in the DONE cycle and held until the next |
| DONE | output | VDDD | high for the last cycle of every conversion |
| DEC | output | VDDD | in test mode, the comparator's decision of the current cycle; low otherwise |

The transfer is CODE = clip(floor(Vd / LSB) + 512, 0, 1023), with Vd = V(INP) - V(INN) and
LSB = 2 V / 1024 = 1.953 mV.

## Timing

Cycles count from 0 at the rising edge that starts a conversion. The comparator resets while
CLK is high and decides while it is low, and each DAC step settles in a high half-cycle (31 ns).

| Cycle | Event |
|---|---|
| 15 of the previous conversion to the first half of 4 | tracking: input switches closed, top plates at VCM (344 ns) |
| 4, rising edge | the top switch opens: the sampling instant |
| 4, falling edge | the input switches open |
| 5 | every bottom plate to VCM; comparison 1 at the falling edge |
| 6 to 14 | after comparison k the group of 2^(9-k) units moves; comparison k+1 follows |
| 15 | CODE loads and DONE is high; the next conversion starts tracking |

**Power-down.** With PD high the controller is held in reset, the comparator's clock is gated,
the input and top switches are open and every bottom plate sits at VCM. After PD falls, the
controller leaves reset on the second rising edge and starts tracking on the third, so the first
DONE comes on the 19th rising edge after PD falls. A power-down of milliseconds drains the
bootstrap capacitors, and the first conversion after PD falls is then not valid and must be
discarded. The second conversion is within the specification (figure 3).

**Test mode.** With TM high at the start of a conversion, FORCE[9:1] sets the nine groups at
cycle 5 (1 puts the P side's group at VREFP and the N side's at VREFM), and the comparator
decides in each of cycles 5 to 14 on that charge. DEC shows each decision and CODE repeats
FORCE. The threshold of FORCE[9:1] = F lies between codes 2F and 2F + 1, so a tester that
searches the input for the last decision (cycle 14) of eight forced codes recovers the four MSB
weights, w_k = (1024 - 2 - higher weights + D_k) / 2 in LSB of the code (nominally 512, 256, 128
and 64), with D_k the difference of the thresholds of (bit k = 1, lower bits 0) and (bit k = 0,
lower bits 1), and 2 the dummy unit's nominal weight.

## Operating conditions

| Condition | Value |
|---|---|
| supply VDDA, VDDD | 1.62 to 1.98 V |
| temperature | -20 to 85 °C |
| references | VREFP 1.3 V, VREFM 0.3 V, VCM 0.8 V, each through at most 10 Ω |
| input source | 1 kΩ a pin |
| clock | 16 MHz, 50 % duty, 0.5 ns edges through 50 Ω |
| output load | 10 fF a pin |
| offsets | untrimmed |

The characteristics below were simulated at three corners:

| Corner | Devices | VDDA | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 °C | typical |
| ss_cold | slow | 1.62 V | -20 °C | high |
| ff_hot | fast | 1.98 V | 85 °C | low |

## Characteristics

Every figure comes from the CI run of commit c3912c6 (`.ci/run` on a clean clone with an empty
HOME, 2026-12-26), except where a row names another run. The netlist column says what was
simulated: the whole converter on transistors with every analog leaf drawn and extracted
(extracted core), the extracted comparator alone with
the extracted array on its inputs (extracted comparator), or the behavioural model with the
parameters of a transistor run at the same corner and sample (model).

| Characteristic | Specification | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| resolution | 10 bits | | | | |
| conversion rate | 1 MS/s, 16 cycles of 16 MHz | | | | |
| full scale | 2 V peak-to-peak differential | | | | |
| dc code error, eight mid-code inputs | at most 2 LSB at tt, 3 LSB | extracted core | 0 LSB | 0 LSB | 0 LSB |
| second code after PD falls against settled | at most 2 LSB | extracted core | 0 LSB | 0 LSB | 0 LSB |
| first code after PD falls (input at code 900) | discarded | extracted core | 255 | 511 | 0 |
| analog power at 1 MS/s | at most 40 µW at tt (25 µW stretch) | extracted core | 20.0 µW | 17.9 µW | 22.8 µW |
| controller power at 16 MHz | reported | routed controller, typical Liberty | 78.1 µW | | |
| power-down current | at most 200 nA | extracted core | 0.86 nA | 0.50 nA | 7.76 nA |
| comparator offset, sigma of 30 mismatch samples | at most 6 mV | extracted comparator | 3.26 mV | 3.32 mV | 3.45 mV |
| comparator noise at 85 °C, .noise estimate | at most 0.6 mV | extracted comparator | 0.240 mV | 0.219 mV | 0.254 mV |
| comparator decision time at 0.5 mV differential | | extracted comparator | 8.59 ns | 12.04 ns | 6.79 ns |
| SNDR at 499.76 kHz, -0.5 dBFS, least of five mismatch samples | at least 56 dB (59 dB stretch) | model | 60.8 dB | 61.0 dB | 60.5 dB |
| SNDR at 484.4 kHz, -0.5 dBFS, sine fit on 64 conversions (`make sine`) | | extracted core | 61.9 dB | 62.0 dB | |
| ENOB, least of five samples | | model | 9.81 | 9.84 | 9.75 |
| INL and DNL by code density, worst of five samples | | model | INL -0.096 to +0.090, DNL -0.044 to +0.046 LSB | INL -0.097 to +0.087, DNL -0.043 to +0.042 LSB | INL -0.103 to +0.098, DNL -0.049 to +0.048 LSB |
| MSB weights recovered through test mode against the extracted capacitances | within 0.3 LSB | extracted core | 0.041 LSB | 0.011 LSB | 0.023 LSB |
| model codes against the transistors', eight dc inputs | within 1 LSB | model | 0 LSB | 0 LSB | 0 LSB |
| SV model codes against the transistors', eight dc inputs | within 1 LSB (stretch) | SV model | 0 LSB | 0 LSB | 0 LSB |
| controller's self-checking bench, failed checks | 0 | RTL with the SV model | 0 | | |
| controller's outputs unknown in the reset test | 0 | RTL | 0 | | |
| controller routed: violations, setup and hold slack with 5 % derate | 0, at least 0 ns, at least 0 ns | routed controller, slow and fast Liberty | 0, 2.764 ns, 0.159 ns | | |
| Walden figure of merit P / (2^ENOB fs), analog and controller | | model ENOB, extracted core and flow power | 110 fJ a step | 105 fJ a step | 117 fJ a step |

The comparator offset at ss_cold and ff_hot is from `make offset-corners` (2026-12-25, on the
same drawn comparator), because its row takes the 30 samples at tt only. The sine on
transistors is from `make sine` (2026-12-26, on the extracted core of commit c209692), and the
model gives 60.3 and 61.6 dB on the same 64 sampling instants. The controller's power is reported at the typical
Liberty, from the routed netlist's activity over 300 simulated conversions; the figure of merit
uses it at every corner. The comparator noise is an estimate from `.noise` of the integration
stage at its mid-integration bias, because ngspice has no periodic noise analysis, and the
SNDR rests on that estimate. The INL and DNL are the model's, from 2^22 samples of a sine
(`make linearity`, doc/linearity.md), and include no settling or kickback error beyond what
the parameter run's steps and offset hold.

Every analog leaf is drawn and extracted, capacitance only: the DAC array (172.05 µm x
146.06 µm), the comparator (22.50 µm x 24.00 µm), the switch driver (17.68 µm x 13.60 µm), the
input bootstrap (23.86 µm x 36.15 µm), the top switch (14.40 µm x 18.26 µm) and the input switch
(1.50 µm x 3.60 µm). The wiring between the leaves (the analog level) is not drawn yet, so its
parasitics are not in these figures.

## Figures

![Spectrum](kaistep_spectrum.png)

Figure 1. The model's spectrum near Nyquist at ff_hot, the corner of least SNDR, in its sample
of least SNDR (65,536 points, `make linearity` on the parameters of the CI run of c3912c6).

![INL and DNL](kaistep_inl_dnl.png)

Figure 2. INL and DNL by code density at the same corner and sample.

![Codes after PD falls](kaistep_wakeup_codes.png)

Figure 3. Codes of the four conversions after PD falls, from empty bootstrap capacitors, with
the input at code 900 (wakeup bench of the CI run of c3912c6). The first is discarded.

![Power](kaistep_power.png)

Figure 4. Analog power at 1 MS/s by supply and reference (dc_codes of the CI run of c3912c6).

![DAC array](kaistep_dac_layout.png)

Figure 5. The drawn DAC array, P and N units in alternate columns inside a ring of edge units
(`make layout-png`).

![Comparator](kaistep_comparator_layout.png)

Figure 6. The drawn comparator, mirrored about the input pair's axis, with the clock gate and
the output latch at the ends of the top row (`make layout-png`).

The other drawn leaves' pictures are in `doc/` beside this file (kaistep_driver_layout.png,
kaistep_bootstrap_layout.png, kaistep_top_switch_layout.png, kaistep_input_switch_layout.png).
The plots are drawn by `scripts/plot_datasheet.py` (figures 3 and 4), `scripts/linearity.py`
(figures 1 and 2), `layout/plot_dac.py` (figure 5) and `layout/plot_leaf.py` (figure 6 and the
other leaves) from the runs named above.
