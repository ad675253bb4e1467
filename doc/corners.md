# Crossing corners and the converter under mismatch

The locked corners (tt, ss_cold, ff_hot) move process, supply, temperature and the passives
together. The crossings below pull them apart where the ranges allow it, and each block's
shortest bench runs there once, outside CI. The runs of 2026-12-26 below are on the extracted
core, every leaf drawn and extracted. The earlier runs further down had the extracted array with
the other blocks' schematics, and their block benches ran the blocks' schematics alone.

| Corner | Process | VDD (V) | Temp (°C) | res, cap |
|---|---|---|---|---|
| ss_lowrc_cold | ss | 1.62 | -20 | low |
| ff_lowv_hot | ff | 1.62 | 85 | low |
| ff_highrc_cold | ff | 1.98 | -20 | high |
| sf_lowv_cold | sf | 1.62 | -20 | typical |
| sf_lowv_hot | sf | 1.62 | 85 | typical |
| fs_lowv_cold | fs | 1.62 | -20 | typical |
| fs_lowv_hot | fs | 1.62 | 85 | typical |

The references stay at VREFP 1.3 V, VREFM 0.3 V and VCM 0.8 V, as in the locked corners. The
skewed corners keep typical passives because only the comparator runs there.

The corners are in `corners/kaistep_crossings.toml`, which includes `signoff/kaistep.toml` and
so runs the same benches and cells. `signoff validate` accepts it.

## Crossing runs on the extracted core

Run: `make crossings JOBS=8` on 2026-12-26 (04:22 to 04:28 UTC, 24.4 core-minutes), from the
working tree of commit c7edac5 with the three drawn leaves' own benches added to the target and
to `corners/kaistep_crossings.toml`. Its out folders are build/signoff/crossings-converter,
-noise, -offset and -noise-cold. It exited 0. A first call of the target stopped at once,
because signoff refuses a deck that never uses {vdd} unless a row gives the reason, so the input
switch's own row now stands in the crossings configuration too.

| Bench | Figure | Row | Bound | ss_lowrc_cold | ff_lowv_hot | ff_highrc_cold | Met |
|---|---|---|---|---|---|---|---|
| bootstrap_start | boot_v_first (V) | | | 1.62 | 1.62 | 1.98 | |
| bootstrap_start | track_error_mv | | | 0.0063 | 0.0069 | 0.0086 | |
| bootstrap_start | gate_fall_ns | | | 0.85 | 0.65 | 0.46 | |
| bootstrap_start | leak_na | | | 0.049 | 0.26 | 0.090 | |
| driver_settling | settle_g256_up_ns | driver_msb_settling_up | at most 25 | 13.46 | 8.49 | 13.06 | yes |
| driver_settling | settle_g256_dn_ns | driver_msb_settling_down | at most 25 | 14.26 | 13.13 | 9.90 | yes |
| wakeup | codes 1 to 4 | | | 511, 900, 900, 900 | 0, 900, 900, 900 | 511, 900, 900, 900 | |
| wakeup | code_error_lsb | wakeup_error | at most 2 LSB | 0 | 0 | 0 | yes |
| wakeup | boot_charge_min_pct | wakeup_bootstrap_charge | at least 95 % | 99.64 | 99.57 | 99.96 | yes |
| wakeup | start_control_sum_v | wakeup_start_quiet | at most 0.1 V | 0 | 0 | 0 | yes |
| bootstrap_drive | vgs_min_v | (bootstrap_gate_drive) | at least 1.2 V | 1.449 | 1.442 | 1.813 | yes |
| input_switch_resistance | ron_max_ohm | input_switch_on_resistance | at most 1000 ohm | 588 | 445 | 355 | yes |
| top_switch_residual | residual_uv | (top_switch_residual) | at most 977 µV | 0.056 | 0.073 | 0.172 | yes |

The rows in parentheses are the leaves' own, which their own configurations hold at the locked
corners; here they are read against the same bounds. The least boosted drive is at the fast
corner at low supply (1.442 V), where the capacitor charges to 1.62 V, not at the slow corner.
The input switch's resistance depends on process and temperature alone, so ss_lowrc_cold and
ff_lowv_hot repeat ss_cold and ff_hot.

The comparator is the drawn one with both sides of the extracted array on its inputs, so its
figures below replace those of the schematic further down.

| Corner | noise_mv at 85 °C (at most 0.6 mV) | noise_mv at -20 °C | offset_mv, seeds 1 and 2 |
|---|---|---|---|
| ss_lowrc_cold | 0.232 | 0.167 | -1.364, -2.067 |
| ff_lowv_hot | 0.249 | | -1.371, -2.075 |
| ff_highrc_cold | 0.240 | 0.173 | -1.357, -2.080 |
| sf_lowv_cold, sf_lowv_hot | 0.256 | 0.184 (cold) | -1.186, -1.900 and -1.189, -1.903 |
| fs_lowv_cold, fs_lowv_hot | 0.225 | 0.164 (cold) | -1.190, -1.904 and -1.191, -1.907 |

Every noise figure is met, with the integration nodes balanced within 1.1 mV. The two offset
draws move by under 0.2 mV over every crossing.

## Crossing runs on the extracted array

Run: `make crossings JOBS=8` on 2026-12-25 (05:11 to 05:14 UTC, 11.5 core-minutes), from the
working tree of commit 84f8309 with `benches/comparator_noise.sp` as committed after it. Its
out folders are build/signoff/crossings-converter, -noise, -offset and -noise-cold. It exited 0.

### Sampling front end (bootstrap_start)

No row reads this bench. The bootstraps charge to the whole supply in the first hold phase at
every crossing.

| Figure | Unit | ss_lowrc_cold | ff_lowv_hot | ff_highrc_cold |
|---|---|---|---|---|
| boot_v_first | V | 1.62 | 1.62 | 1.98 |
| track_error_mv | mV | 0.00051 | 0.00077 | 0.00025 |
| top_error_mv | mV | 0.00022 | 0.00028 | 0.00038 |
| gate_fall_ns | ns | 0.71 | 0.60 | 0.43 |
| leak_na | nA | 0.059 | 0.26 | 0.093 |
| boot_v_pd | V | 1.621 | 1.621 | 1.982 |

### Drivers (driver_settling)

| Figure | Row | Bound (ns) | ss_lowrc_cold | ff_lowv_hot | ff_highrc_cold | Met |
|---|---|---|---|---|---|---|
| settle_g256_up_ns | driver_msb_settling_up | at most 25 | 13.69 | 8.88 | 13.88 | yes |
| settle_g256_dn_ns | driver_msb_settling_down | at most 25 | 15.10 | 14.10 | 11.49 | yes |
| settle_g128_up_ns | | | 7.44 | 4.89 | 7.26 | |
| settle_g128_dn_ns | | | 8.11 | 7.48 | 6.02 | |

Every smaller group settles faster. The slowest case stays at the locked ss_cold corner, whose
high cap corner loads the group of 256 with 3.44 pF (19.3 and 21.3 ns, `signoff sim
signoff/kaistep.toml driver_settling --corner ss_cold`, 2026-12-25).

### Converter wake-up (wakeup)

The input is the middle of code 900, and the DAC is the extracted array.

| Figure | Row | Bound | ss_lowrc_cold | ff_lowv_hot | ff_highrc_cold | Met |
|---|---|---|---|---|---|---|
| codes 1 to 4 | | | 511, 900, 900, 900 | 0, 900, 900, 900 | 511, 900, 900, 900 | |
| code_error_lsb | wakeup_error | at most 2 LSB | 0 | 0 | 0 | yes |
| boot_charge_min_pct | wakeup_bootstrap_charge | at least 95 % | 100.00 | 99.45 | 100.00 | yes |
| start_control_sum_v | wakeup_start_quiet | at most 0.1 V | 0 | 0 | 0 | yes |

As at the locked corners, the first conversion after a wake from empty capacitors is not valid.

### Comparator noise (comparator_noise)

The row `comparator_noise` is held at 85 °C, and its `at = {temp = [85]}` sets every corner to
85 °C, so each cold crossing runs at 85 °C too and repeats its hot twin.

| Corner (at 85 °C) | noise_mv | Bound | Met | rail_margin (V) | t_int_ns |
|---|---|---|---|---|---|
| ss_lowrc_cold | 0.258 | at most 0.6 mV | yes | 0.201 | 5.65 |
| ff_lowv_hot | 0.277 | at most 0.6 mV | yes | 0.156 | 3.59 |
| ff_highrc_cold | 0.267 | at most 0.6 mV | yes | 0.211 | 3.35 |
| sf_lowv_cold, sf_lowv_hot | 0.285 | at most 0.6 mV | yes | 0.173 | 3.97 |
| fs_lowv_cold, fs_lowv_hot | 0.250 | at most 0.6 mV | yes | 0.234 | 5.78 |

The integration nodes were balanced (unbalance_mv 0) at every corner. The last call of the
target runs the cold crossings again at -20 °C, where no row applies.

| Corner (at -20 °C) | noise_mv | rail_margin (V) | t_int_ns |
|---|---|---|---|
| ss_lowrc_cold | 0.186 | 0.276 | 4.48 |
| ff_highrc_cold | 0.191 | 0.272 | 2.59 |
| sf_lowv_cold | 0.204 | 0.234 | 3.10 |
| fs_lowv_cold | 0.182 | 0.305 | 4.70 |

In an earlier run of the target (04:57 UTC) ff_highrc_cold and sf_lowv_cold at -20 °C gave no
figure, because the `.noise` analysis's operating point did not converge. The deck now allows
more iterations for it (design notes, 'Comparator noise deck failed its operating point at
-20 °C').

### Comparator offset (comparator_offset)

`signoff sim` takes two samples or more, so each crossing runs seeds 1 and 2. The row
`comparator_offset_sigma` (at most 6 mV over 30 samples) is not judged by two samples, and the
values are recorded only. The ramp moves 0.72 mV a decision, which is the resolution.

| Corner | offset_mv, seed 1 | offset_mv, seed 2 |
|---|---|---|
| ss_lowrc_cold | -1.668 | +0.495 |
| ff_lowv_hot | -1.675 | -0.233 |
| ff_highrc_cold | -1.674 | +0.491 |
| sf_lowv_cold | -1.670 | +0.494 |
| sf_lowv_hot | -1.673 | -0.231 |
| fs_lowv_cold | -1.672 | +0.491 |
| fs_lowv_hot | -1.677 | -0.233 |

The two draws move by less than one ramp step over every crossing. In the earlier run of the
target, at the bench's former `reltol=1e-4`, ff_highrc_cold gave no figure: its decisions near
the threshold went 0 1 0 1 1. That was the simulator's tolerance (design notes, 'Comparator
offset bench gave no figure at ff, 1.98 V and -20 °C'), and the bench now runs at
`reltol=1e-5`.

## Comparator offset at the locked corners

Runs: `make offset-corners OFFSET_JOBS=2` on 2026-12-25 (04:57 to 05:07 UTC) for ss_cold and
ff_hot, 30 fixed-seed samples each, at `reltol=1e-5`, out folder build/signoff/offset-corners.
The tt figure is the row's own, from the CI run of f024804 (2026-12-25).

| Corner | σ (mV) | Mean (mV) | Bound on σ | Met |
|---|---|---|---|---|
| tt | 3.11 | -0.32 | at most 6 mV | yes |
| ss_cold | 3.01 | -0.40 | at most 6 mV | yes |
| ff_hot | 3.14 | -0.33 | at most 6 mV | yes |

Those figures are of the comparator's schematic with a lumped array. With the comparator drawn
and extracted and both sides of the extracted array on its inputs, `make offset-corners
OFFSET_JOBS=8` on 2026-12-25 (4.9 minutes, same out folder) gave the figures below, and
the tt figure is the row's own from the CI run of f074460. The samples are other draws than
before, because a seed draws each device's mismatch in netlist order (design notes, 'Comparator
offset samples moved with the array's place in the deck').

| Corner | σ (mV) | Mean (mV) | Bound on σ | Met |
|---|---|---|---|---|
| tt | 3.26 | +0.10 | at most 6 mV | yes |
| ss_cold | 3.32 | +0.19 | at most 6 mV | yes |
| ff_hot | 3.45 | +0.11 | at most 6 mV | yes |

## Converter under mismatch

The settled code and the offset must come from one mismatch draw. `signoff sim --samples N`
writes `.param MC_MM_SWITCH=1` and `.option seed=K` for sample K into the header, and ngspice
then draws each device in netlist order. A separate comparator deck with the same seed draws a
different comparator. The command bench `corners/mismatch.py` therefore runs the whole
converter in one ngspice process (`kaistep.converter.Converter`). It starts every bootstrap
capacitor empty with the wake-up deck's own initial conditions, converts the wake-up deck's
input four times after PD falls, and takes the fourth code as the settled code. It then runs the
weights bench's offset search at FORCE = 256 (±16 LSB to 0.1 LSB), which gives the converter's
offset with that draw's comparator, in LSB of the input. A conversion without DONE, or with an
undecided bit, is printed with the waveform facts as `converted = 0`, which fails the rows
`mismatch_converts` (three seeds) and `mismatch_converts_nominal`.

The nominal run's settled code must equal the wake-up deck's own at the same corner, so the
target also runs `wakeup` and the report compares them.

Run: `make mismatch JOBS=8` on 2026-12-26 (04:34 to 04:45 UTC, 78.5 core-minutes), on the
extracted core from the working tree of commit 4778abd, out folder
build/signoff/crossings-mismatch. It exited 0.

| Corner | Seed | Settled code | Shift (LSB) | Offset (LSB) | Every conversion converted | Wake-up deck, same seed |
|---|---|---|---|---|---|---|
| tt | nominal | 900 | 0 | -0.16 | yes | 900 |
| tt | 1 | 901 | +1 | -0.47 | yes | 896 |
| tt | 2 | 900 | 0 | +0.09 | yes | 901 |
| tt | 3 | 902 | +2 | -1.66 | yes | 897 |
| ss_cold | nominal | 900 | 0 | -0.03 | yes | 900 |
| ss_cold | 1 | 901 | +1 | -0.72 | yes | 897 |
| ss_cold | 2 | 900 | 0 | +0.09 | yes | 901 |
| ss_cold | 3 | 901 | +1 | -1.47 | yes | 897 |

Every seed converts, `mismatch_converts` and `mismatch_converts_nominal` are met, and the
nominal settled code equals the wake-up deck's (900) at both corners. Each shift lies within
0.53 LSB of the offset with its sign turned, so at this input the code moves with the offset
that the search measures. The second code after PD fell equalled the settled one in every
draw (wakeup_error_lsb 0). The offsets are other draws than those of the run below, because
the extracted leaves bring their devices in another netlist order.

The earlier run on the extracted array with the other leaves' schematics:

Run: `make mismatch JOBS=3` on 2026-12-25 (04:57 to 05:11 UTC), with the extracted array, out
folder build/signoff/crossings-mismatch. It exited 0.

| Corner | Seed | Settled code | Shift (LSB) | Offset (LSB) | Every conversion converted | Wake-up deck, same seed |
|---|---|---|---|---|---|---|
| tt | nominal | 900 | 0 | +0.22 | yes | 900 |
| tt | 1 | 903 | +3 | -3.41 | yes | 896 |
| tt | 2 | 902 | +2 | -2.47 | yes | 900 |
| tt | 3 | 897 | -3 | +3.03 | yes | 903 |
| ss_cold | nominal | 900 | 0 | +0.16 | yes | 900 |
| ss_cold | 1 | 903 | +3 | -3.47 | yes | 897 |
| ss_cold | 2 | 902 | +2 | -2.41 | yes | 900 |
| ss_cold | 3 | 897 | -3 | +3.09 | yes | 903 |

Every seed converts, and `mismatch_converts` and `mismatch_converts_nominal` are met. The
nominal settled code equals the wake-up deck's (900) at both corners. Each shift is the offset
with its sign turned and rounded to whole codes, so at this input the code moves with the
offset that the search measures and the array's mismatch adds less than one code. The second
code after PD fell was within 1 LSB of the settled one in every draw.

Because `--samples 3` applies to every bench of the call, the wake-up deck also ran the three
seeds. Its codes differ from the bench's by up to 7 LSB at the same seed, because the deck's
draw is another one. The draws also differ from those of a run before the array was drawn,
since the extracted netlist orders its devices differently.

## Not run

- The comparator offset over 30 samples at the crossings, and `dc_codes`, `powerdown` and
  `weights` at the crossings, which are longer than each block's shortest bench.
- The converter under mismatch at ff_hot and at the crossings.
- The three newly drawn leaves' own benches at the skewed corners (sf and fs), where only the
  comparator is crossed.
