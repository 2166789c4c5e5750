# Crossings of the specification's ranges

The locked corners pair slow devices with the cold 1.62 V supply and fast devices with the hot 1.98 V supply. The crossings below were each run once, outside CI, with the rate and idle benches on the extracted neuron of the three-band layout (the build of commit 3f03e7b, attempt 7 in doc/reports/area.md), through `signoff sim signoff/crossings.toml BENCH --corner NAME`. The rate bench took its windows from the prediction at fs_hot (`SIZER_CORNER=fs_hot`), the slowest locked corner, because the prediction holds no crossing. Every run below met its rows.

| Crossing | Process, VDD, temperature, MIM | rate_fs_mhz | v_th_cross_v | reset_level_v | idle_nw | converter_ua | leak_pa | idle_spikes |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low_vdd | ff, 1.62 V, 85 °C, typical | 1.805 | 1.043 | 1.713 | 15.2 | 0.0215 | 248 | 0 |
| ss_hot_high_vdd | ss, 1.98 V, 85 °C, typical | 1.120 | 1.034 | 2.088 | 6.6 | 0.0220 | 299 | 0 |
| ff_cold_high_vdd | ff, 1.98 V, −40 °C, typical | 1.141 | 1.041 | 2.084 | 6.2 | 0.0215 | 402 | 0 |
| sf_hot_high_vdd | sf, 1.98 V, 85 °C, typical | 1.167 | 1.010 | 2.090 | 8.5 | 0.0220 | 424 | 0 |
| sf_hot_low_vdd | sf, 1.62 V, 85 °C, typical | 1.748 | 1.011 | 1.703 | 6.4 | 0.0214 | 379 | 0 |
| ss_cold_low_mim | ss, 1.62 V, −40 °C, low | 1.689 | 1.038 | 1.694 | 3.5 | 0.0205 | 220 | 0 |
| ff_hot_high_mim | ff, 1.98 V, 85 °C, high | 1.128 | 1.054 | 2.093 | 26.2 | 0.0221 | 279 | 0 |

The slowest crossing is again ss_hot_high_vdd, at 1.120 MHz, just under the locked fs_hot corner (1.136 MHz in the signoff spec run of the same build). At 1.98 V the swing from the reset level to the crossing is largest, so every corner at that supply lands near 1.1 MHz whatever its process and temperature. The idle figures of the two MIM crossings equal those of ss_cold and ff_hot, because the MIM corner moves no DC current. None of the crossings adds a row or a listed miss.

The first run of these crossings, on the layout of one row under a bus band, gave 1.093 MHz at ss_hot_high_vdd and 25.6 nW at ff_hot_high_mim, and also met every row.

## The row

The row's rowrate bench was run once at the same crossings, outside CI, on the extracted lif_row of branch i12-layout at commit 9f044df, through `signoff sim signoff/row_crossings.toml rowrate --corner NAME` with the windows taken from the prediction at fs_hot. Each neuron stands at code 15 with full-scale unit current, and the row's figure is the least of the four.

| Crossing | Neuron 0 (MHz) | Neuron 1 (MHz) | Neuron 2 (MHz) | Neuron 3 (MHz) | rate_fs_mhz |
|---|---|---|---|---|---|
| ff_hot_low_vdd | 1.7739 | 1.7744 | 1.7750 | 1.7736 | 1.7736 |
| ss_hot_high_vdd | 1.0928 | 1.0930 | 1.0929 | 1.0932 | 1.0928 |
| ff_cold_high_vdd | 1.0761 | 1.0739 | 1.0744 | 1.0738 | 1.0738 |
| sf_hot_high_vdd | 1.1520 | 1.1501 | 1.1505 | 1.1509 | 1.1501 |
| sf_hot_low_vdd | 1.7211 | 1.7178 | 1.7175 | 1.7204 | 1.7175 |
| ss_cold_low_mim | 1.5736 | 1.5734 | 1.5761 | 1.5791 | 1.5734 |
| ff_hot_high_mim | 1.1084 | 1.1081 | 1.1084 | 1.1080 | 1.1080 |

Every crossing meets row_rate_fs. The slowest is ff_cold_high_vdd at 1.0738 MHz, below the locked fs_hot corner's 1.106 MHz in the row's signoff run, because at 1.98 V the swing is largest, as for the neuron alone. None of the crossings adds a row or a listed miss.
