# Model linearity and long spectra

We take the model's code-density linearity and a long spectrum at every corner and mismatch
sample, because a transistor record of either is far too long for CI. Each parameter file is
the one that the model bench wrote in the CI run of commit f074460 (`.ci/run` on a clean clone
with an empty HOME, 2026-12-25), from that run's parameter run of kaistep_analog at the corner
and seed named in the first column. The table and the figures were written by
`scripts/linearity.py` (the `make linearity` target) on those files, 2026-12-25:

```
python3 scripts/linearity.py --worst ff_hot_sample_2 --figures doc SPEC/model/*/parameters.txt
```

with SPEC that run's `build/signoff/kaistep/spec`.

The INL and DNL come from 2^22 samples of a 1.02 V peak sine, which overdrives both end codes,
with the arcsine correction, codes 1 to 1022. The INL is each code's upper transition against
the line through the end points. The spectrum is a 65,536-point coherent record at -0.5 dBFS
near Nyquist, with offset and gain fitted out, so its SNDR differs from the model bench's
4096-point figure by the noise draw only.

| corner | SNDR (dB) | ENOB | SFDR (dB) | DNL min | DNL max | INL min | INL max | missing codes |
|---|---|---|---|---|---|---|---|---|
| ff_hot_sample_1 | 60.49 | 9.756 | 84.4 | -0.026 | +0.061 | -0.085 | +0.078 | 0 |
| ff_hot_sample_2 | 60.49 | 9.756 | 86.5 | -0.023 | +0.033 | -0.057 | +0.057 | 0 |
| ff_hot_sample_3 | 60.50 | 9.758 | 86.6 | -0.026 | +0.051 | -0.056 | +0.056 | 0 |
| ff_hot_sample_4 | 60.48 | 9.755 | 88.5 | -0.023 | +0.030 | -0.037 | +0.035 | 0 |
| ff_hot_sample_5 | 60.52 | 9.761 | 86.5 | -0.035 | +0.032 | -0.060 | +0.054 | 0 |
| ss_cold_sample_1 | 61.04 | 9.847 | 83.6 | -0.022 | +0.065 | -0.079 | +0.073 | 0 |
| ss_cold_sample_2 | 61.07 | 9.852 | 86.1 | -0.019 | +0.024 | -0.045 | +0.049 | 0 |
| ss_cold_sample_3 | 61.08 | 9.853 | 84.9 | -0.018 | +0.043 | -0.052 | +0.049 | 0 |
| ss_cold_sample_4 | 61.06 | 9.851 | 84.2 | -0.020 | +0.021 | -0.030 | +0.026 | 0 |
| ss_cold_sample_5 | 61.07 | 9.853 | 86.1 | -0.030 | +0.026 | -0.051 | +0.052 | 0 |
| tt_sample_1 | 60.81 | 9.808 | 85.3 | -0.022 | +0.071 | -0.076 | +0.072 | 0 |
| tt_sample_2 | 60.83 | 9.812 | 86.6 | -0.020 | +0.030 | -0.053 | +0.056 | 0 |
| tt_sample_3 | 60.84 | 9.813 | 86.3 | -0.023 | +0.049 | -0.054 | +0.052 | 0 |
| tt_sample_4 | 60.85 | 9.816 | 85.7 | -0.025 | +0.026 | -0.037 | +0.033 | 0 |
| tt_sample_5 | 60.82 | 9.811 | 85.0 | -0.039 | +0.028 | -0.055 | +0.053 | 0 |

Every sample has no missing code, its DNL within ±0.08 LSB and its INL within ±0.09 LSB. The
INL steps where an upper group switches, because each group's weight in a sample differs from
the sum of the lower groups' by a few hundredths of an LSB (the datasheet's figure 2, where the
group of 128 gives a sawtooth of 128 codes). SNDR is least at ff_hot, where the comparator's
noise is largest (0.278 mV referred to the input in the dc_codes run, against 0.169 mV at
ss_cold), and the spectrum holds no spur within 83 dB of the carrier. No parameter file failed to read or convert.

The corner and sample of least SNDR in the model bench of the same run, ff_hot seed 2, give the
datasheet's figures 1 and 2 (`doc/kaistep_spectrum.png`, `doc/kaistep_inl_dnl.png`), written by
the command above. `make model-corners` runs the model bench at every corner into
`build/signoff/model-corners`, and `make linearity` then reads its parameter files, so the
table can be made again without a CI run.
