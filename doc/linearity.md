# Model linearity and long spectra

We take the model's code-density linearity and a long spectrum at every corner and mismatch
sample, because a transistor record of either is far too long for CI. Each parameter file is
the one that the model bench wrote in the CI run of commit c3912c6 (`.ci/run` on a clean clone
with an empty HOME, 2026-12-26), from that run's parameter run of kaistep_analog, every leaf
drawn and extracted, at the corner and seed named in the first column. The table and the
figures were written by `scripts/linearity.py` (the `make linearity` target) on those files,
2026-12-26:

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
| ff_hot_sample_1 | 60.49 | 9.755 | 88.7 | -0.042 | +0.044 | -0.068 | +0.063 | 0 |
| ff_hot_sample_2 | 60.47 | 9.752 | 84.1 | -0.049 | +0.048 | -0.103 | +0.098 | 0 |
| ff_hot_sample_3 | 60.50 | 9.757 | 88.2 | -0.024 | +0.028 | -0.033 | +0.030 | 0 |
| ff_hot_sample_4 | 60.50 | 9.757 | 87.6 | -0.044 | +0.021 | -0.051 | +0.048 | 0 |
| ff_hot_sample_5 | 60.49 | 9.756 | 87.6 | -0.027 | +0.029 | -0.045 | +0.043 | 0 |
| ss_cold_sample_1 | 61.06 | 9.850 | 84.4 | -0.034 | +0.034 | -0.057 | +0.056 | 0 |
| ss_cold_sample_2 | 61.03 | 9.846 | 83.3 | -0.043 | +0.042 | -0.097 | +0.087 | 0 |
| ss_cold_sample_3 | 61.12 | 9.861 | 84.4 | -0.016 | +0.020 | -0.022 | +0.021 | 0 |
| ss_cold_sample_4 | 61.10 | 9.856 | 85.2 | -0.030 | +0.019 | -0.045 | +0.039 | 0 |
| ss_cold_sample_5 | 61.07 | 9.852 | 85.9 | -0.023 | +0.025 | -0.039 | +0.040 | 0 |
| tt_sample_1 | 60.84 | 9.814 | 87.5 | -0.029 | +0.029 | -0.069 | +0.059 | 0 |
| tt_sample_2 | 60.80 | 9.807 | 83.5 | -0.044 | +0.046 | -0.096 | +0.090 | 0 |
| tt_sample_3 | 60.87 | 9.819 | 88.8 | -0.018 | +0.027 | -0.021 | +0.024 | 0 |
| tt_sample_4 | 60.86 | 9.817 | 87.0 | -0.033 | +0.022 | -0.048 | +0.042 | 0 |
| tt_sample_5 | 60.83 | 9.813 | 86.0 | -0.026 | +0.027 | -0.042 | +0.038 | 0 |

Every sample has no missing code, its DNL within ±0.05 LSB and its INL within ±0.11 LSB. The
INL steps where an upper group switches, because each group's weight in a sample differs from
the sum of the lower groups' by a few hundredths of an LSB (the datasheet's figure 2). SNDR is
least at ff_hot, where the comparator's noise is largest (0.278 mV referred to the input in the
dc_codes run, against 0.169 mV at ss_cold), and the spectrum holds no spur within 83 dB of the
carrier. No parameter file failed to read or convert. The samples are not comparable one to one
with those of the run of f074460, which had the bootstraps and switches as schematics: the seeded
draws follow the order of the devices in the netlist (design notes, 'Comparator offset samples
moved with the array's place in the deck'), and the extracted leaves bring their devices in
another order. We did not trace which draws moved.

The corner and sample of least SNDR in the model bench of the same run, ff_hot seed 2, give the
datasheet's figures 1 and 2 (`doc/kaistep_spectrum.png`, `doc/kaistep_inl_dnl.png`), written by
the command above. `make model-corners` runs the model bench at every corner into
`build/signoff/model-corners`, and `make linearity` then reads its parameter files, so the
table can be made again without a CI run.
