# Unit capacitor: yield equation against a direct Monte Carlo

The unit is a 2.21 µm × 2.21 µm cap_mim_m3_1, 512 of them a side (about 11.1 fF each, 5.70 pF a
side of drawn MIM). It is frozen at the size that gives at least 99 % yield at ENOB 9.5 by the
project's Monte Carlo with the larger of the kit's two mismatch figures, with at least 5 % margin
in σ.

The closed-form yield equation of the SAR ADC energy limits review (Section IV, equation 27) is
in `kaistep/yield_model.py`. The direct Monte Carlo of the converter's own array is in
`kaistep/yield_mc.py`: nine binary groups and a dummy unit on each side, both sides drawn, the
differential weights averaged over the two sides, a dual-reference search in which the first
decision needs no step, and the ENOB of a full-scale 1024-point sine after its DC and
fundamental are removed. Each case draws 20,000 arrays from seed 1.

## Sizing by the equation (`make yield`)

Run: `make yield` on 2026-12-25.

| mismatch figure of cap_mim_m3_1 | A (%·µm) | allowed σ(C)/C for 99 % at ENOB 9.5 | σ(C)/C of the 2.21 µm unit | margin |
|---|---|---|---|---|
| combined models (sw_mm_cmim) | 0.47 | 2.580 % | 0.199 % | 12.96 |
| sky130_fd_pr model | 2.8 | 2.580 % | 1.281 % | 2.01 |

## Equation against Monte Carlo (`make yield-mc`)

Run: `make yield-mc` on 2026-12-25, 20,000 draws a case, seed 1, 24 s on one core.

| case | σ(C)/C | ENOBmin | equation | Monte Carlo |
|---|---|---|---|---|
| review check, N = 9 | 10.000 % | 7.70 | 0.9499 | 0.4859 |
| yield bound, N = 10 | 2.580 % | 9.50 | 0.9900 | 0.6788 |
| combined models, 2.21 µm unit | 0.199 % | 9.50 | 1.0000 | 1.0000 |
| sky130_fd_pr model, 2.21 µm unit | 1.281 % | 9.50 | 1.0000 | 0.9937 |

Unit σ(C)/C for 99 % yield at ENOB 9.5: equation 2.580 %, Monte Carlo 1.348 %.

## Which one stands

The Monte Carlo stands. It allows about half the σ that the equation allows, and at the review's
own check case (N = 9, σ = 10 %, 95 % by the equation) it gives 49 %. A separate single-ended
9-bit Monte Carlo (4,000 arrays, unit σ 10 %, 1,024-point full-scale sine), which the
architecture's Sizing section reports and which was not run here, gave 48 % at the same case,
so the difference is unlikely to lie in our array or our ENOB definition. For this array the
equation, in the form the review gives it, is optimistic by about 1.9 in σ (2.580 % against 1.348 %).
It is kept in `kaistep/yield_model.py` and still held to its own check case (95 % at σ = 10 %,
ENOB 7.7) by `tests/test_yield_model.py`, but it no longer sizes the unit.

At the larger mismatch figure the 2.21 µm unit has σ = 1.281 %, 5.2 % inside the Monte Carlo's
1.348 %, and yields 99.4 %. The 2 µm unit of the first cut gave 1.418 % and 98.5 %. The drivers'
settling, the comparator benches' array load and the power were run again at the new size
(README, Results).
