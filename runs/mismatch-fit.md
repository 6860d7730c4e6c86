# Pelgrom fits

The coefficients below come from `python3 -m ensweak mismatch` (ngspice 45,
tt_mm, 27 C, 1,000 devices a geometry, seeds 1 to 18 in the order of the
devices and geometries), run on 2026-12-24. The method is in the reference
manual, section Mismatch coefficients. Each sigma is the spread of the
gate-source voltage at 0.1 nA per square, and the ratio in parentheses is that
sigma over the kit's own expression for the geometry.

| Device | Sigma at W/L in um, mV (ratio to the kit) | A_VT, mV um | Kit | A_beta, % um | Verdict |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 1/0.5: 7.564 (0.980), 4/2: 1.896 (0.983), 8/8: 0.641 (0.940) | 5.280 | 5.456 | 0.050 | agrees |
| pfet_01v8_lvt | 1/0.5: 13.661 (0.887), 4/2: 3.555 (0.923), 8/8: 1.271 (0.934) | 9.961 | 10.890 | 1.562 | misses at 1/0.5 |
| nfet_03v3_nvt | 0.42/0.9: 20.296 (0.953), 1/0.5: 12.135 (0.846), 4/0.9: 4.503 (1.000) | 9.868 | 10.593 | 1.376 | misses at 1/0.5 |
| nfet_01v8 | 1/0.5: 7.147 (1.000), 4/2: 1.233 (0.983), 8/8: 0.420 (1.006) | 3.967 | 3.981 | 0.049 | agrees |
| pfet_01v8 | 1/0.5: 8.363 (1.010), 4/2: 2.080 (1.005), 8/8: 0.749 (1.023) | 5.929 | 5.856 | 0.096 | agrees |
| pfet_01v8_hvt | 1/0.5: 7.827 (1.006), 4/2: 1.927 (0.991), 8/8: 0.690 (1.004) | 5.503 | 5.500 | 0.100 | agrees |

With 1,000 samples a sigma carries about 2.2 % of sampling error, so the
ratios of the four devices that agree lie within three of those of 1. The two
misses stay in signoff/pending and in tests/test_mismatch.py as listed misses.

## The two misses

`python3 runs/mismatch-probe.py` (400 devices a run, seed 7) compares, at four
densities, the gate shift with the spread of the threshold that the model
itself reports for the same devices (`@m[vth]`).

| Device, W/L | Density, nA per square | Sigma of vth, mV | Sigma of VGS, mV | Ratio | Kit, mV |
|---|---|---|---|---|---|
| pfet_01v8_lvt, 4/2 | 0.01 | 3.938 | 3.673 | 0.933 | 3.850 |
| | 0.1 | 3.938 | 3.663 | 0.930 | |
| | 1 | 3.938 | 3.635 | 0.923 | |
| | 10 | 3.938 | 3.582 | 0.909 | |
| pfet_01v8_lvt, 1/0.5 | 0.01 | 15.753 | 14.319 | 0.909 | 15.401 |
| | 0.1 | 15.753 | 14.324 | 0.909 | |
| | 1 | 15.753 | 14.247 | 0.904 | |
| | 10 | 15.753 | 13.999 | 0.889 | |
| nfet_03v3_nvt, 1/0.5 | 0.01 | 14.673 | 10.321 | 0.703 | 14.345 |
| | 0.1 | 14.673 | 12.544 | 0.855 | |
| | 1 | 14.673 | 13.183 | 0.898 | |
| | 10 | 14.673 | 13.602 | 0.927 | |

The lvt pfet draws its threshold as the kit's expression says (its vth spreads
within 2 % of the kit), but its gate voltage in weak inversion moves by only
0.89 to 0.93 of each threshold shift, at every density tried. The fitted
9.96 mV um is therefore what a weak-inversion lvt pfet pair shows at its input,
and the offset prediction uses it. The native at L = 0.5 um follows its
threshold less the lower its current, 0.70 of it at 0.01 nA per square, so its
weak-inversion point lies near its leakage floor. At L = 0.9 um, where the
start-up device of the bias block is drawn, it agrees within 5 %.
