# Crossings of the specification's ranges

The locked corners pair slow devices with the cold 1.62 V supply and fast devices with the hot 1.98 V supply. The crossings below were each run once, outside CI, with the rate and idle benches on the extracted neuron of the sized build, through `signoff sim signoff/crossings.toml BENCH --corner NAME`. The rate bench took its windows from the prediction at fs_hot (`SIZER_CORNER=fs_hot`), the slowest locked corner, because the prediction holds no crossing. Every run below met its rows.

| Crossing | Process, VDD, temperature, MIM | rate_fs_mhz | v_th_cross_v | reset_level_v | idle_nw | converter_ua | leak_pa | idle_spikes |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low_vdd | ff, 1.62 V, 85 °C, typical | 1.692 | 0.991 | 1.762 | 15.0 | 0.0211 | 196 | 0 |
| ss_hot_high_vdd | ss, 1.98 V, 85 °C, typical | 1.093 | 0.982 | 2.140 | 6.2 | 0.0216 | 260 | 0 |
| ff_cold_high_vdd | ff, 1.98 V, −40 °C, typical | 1.094 | 0.977 | 2.136 | 8.7 | 0.0213 | 598 | 0 |
| sf_hot_high_vdd | sf, 1.98 V, 85 °C, typical | 1.110 | 0.952 | 2.143 | 8.1 | 0.0216 | 253 | 0 |
| sf_hot_low_vdd | sf, 1.62 V, 85 °C, typical | 1.614 | 0.947 | 1.754 | 6.2 | 0.0210 | 237 | 0 |
| ss_cold_low_mim | ss, 1.62 V, −40 °C, low | 1.588 | 0.967 | 1.745 | 4.6 | 0.0202 | 447 | 0 |
| ff_hot_high_mim | ff, 1.98 V, 85 °C, high | 1.101 | 1.010 | 2.144 | 25.6 | 0.0217 | 210 | 0 |

The slowest crossing is ss_hot_high_vdd at 1.093 MHz, close to the ff_cold_high_vdd figure, and both sit just under the locked fs_hot corner (1.12 MHz in the signoff run of the same build). At 1.98 V the swing from the reset level to the crossing is largest, so every corner at that supply lands near 1.1 MHz whatever its process and temperature. None of the crossings adds a row or a listed miss.
