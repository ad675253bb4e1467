# Model linearity and long spectra

We take the model's code-density linearity and a long spectrum at every corner and mismatch
sample, because a transistor record of either is far too long for CI. Each parameter file is
the one that the model bench wrote in the CI run of commit c0376fe (`.ci/run` on a clean clone
with an empty HOME, 2026-12-25), from that run's parameter run of kaistep_analog at the corner
and seed named in the first column. The table and the figures were written by
`scripts/linearity.py` (the `make linearity` target) on those files, 2026-12-25:

```
python3 scripts/linearity.py --worst ff_hot_sample_3 --figures doc SPEC/model/*/parameters.txt
```

with SPEC that run's `build/signoff/kaistep/spec`.

The INL and DNL come from 2^22 samples of a 1.02 V peak sine, which overdrives both end codes,
with the arcsine correction, codes 1 to 1022. The INL is each code's upper transition against
the line through the end points. The spectrum is a 65,536-point coherent record at -0.5 dBFS
near Nyquist, with offset and gain fitted out, so its SNDR differs from the model bench's
4096-point figure by the noise draw only.

| corner | SNDR (dB) | ENOB | SFDR (dB) | DNL min | DNL max | INL min | INL max | missing codes |
|---|---|---|---|---|---|---|---|---|
| ff_hot_sample_1 | 60.27 | 9.720 | 84.1 | -0.024 | +0.072 | -0.078 | +0.077 | 0 |
| ff_hot_sample_2 | 60.32 | 9.728 | 88.8 | -0.028 | +0.040 | -0.060 | +0.059 | 0 |
| ff_hot_sample_3 | 60.33 | 9.729 | 90.0 | -0.037 | +0.038 | -0.061 | +0.059 | 0 |
| ff_hot_sample_4 | 60.34 | 9.731 | 87.1 | -0.039 | +0.032 | -0.040 | +0.040 | 0 |
| ff_hot_sample_5 | 60.32 | 9.728 | 88.3 | -0.035 | +0.032 | -0.061 | +0.054 | 0 |
| ss_cold_sample_1 | 60.98 | 9.838 | 85.6 | -0.021 | +0.066 | -0.065 | +0.065 | 0 |
| ss_cold_sample_2 | 61.01 | 9.842 | 87.4 | -0.017 | +0.028 | -0.052 | +0.051 | 0 |
| ss_cold_sample_3 | 60.98 | 9.838 | 86.0 | -0.019 | +0.047 | -0.047 | +0.052 | 0 |
| ss_cold_sample_4 | 61.04 | 9.847 | 85.3 | -0.027 | +0.021 | -0.028 | +0.029 | 0 |
| ss_cold_sample_5 | 60.99 | 9.839 | 87.1 | -0.028 | +0.027 | -0.049 | +0.051 | 0 |
| tt_sample_1 | 60.69 | 9.790 | 85.0 | -0.027 | +0.062 | -0.071 | +0.076 | 0 |
| tt_sample_2 | 60.73 | 9.796 | 85.6 | -0.023 | +0.040 | -0.059 | +0.059 | 0 |
| tt_sample_3 | 60.70 | 9.790 | 85.9 | -0.023 | +0.048 | -0.059 | +0.055 | 0 |
| tt_sample_4 | 60.75 | 9.799 | 86.3 | -0.040 | +0.025 | -0.035 | +0.033 | 0 |
| tt_sample_5 | 60.72 | 9.793 | 87.5 | -0.027 | +0.029 | -0.054 | +0.049 | 0 |

Every sample has no missing code, its DNL within ±0.08 LSB and its INL within ±0.08 LSB. The
INL steps by about 0.1 LSB at mid-scale (the datasheet's figure 2), where the MSB group
switches, because its weight in that sample lies about 0.1 LSB from the sum of the lower
groups'. SNDR is least at ff_hot, where the comparator's
noise is largest (0.309 mV referred to the input, against 0.187 mV at ss_cold), and the
spectrum holds no spur within 84 dB of the carrier. No parameter file failed to read or convert.

The corner and sample of least SNDR in the model bench of the same run, ff_hot seed 3, give the
datasheet's figures 1 and 2 (`doc/kaistep_spectrum.png`, `doc/kaistep_inl_dnl.png`), written by
the command above. `make model-corners` runs the model bench at every corner into
`build/signoff/model-corners`, and `make linearity` then reads its parameter files, so the
table can be made again without a CI run.
