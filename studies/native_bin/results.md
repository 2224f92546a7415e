| native W/L (um) | least amplifier margin (mV) | where | least cascode margin (mV) | where |
|---|---|---|---|---|
| 4/0.55 | 51 | stage3.amplifier, fs, 1.3 V, -40.0 °C | -39 | stage3.cascode, sf, 1.1 V, 125.0 °C |
| 4/0.58 | 28 | stage3.amplifier, fs, 1.3 V, -40.0 °C | -9 | stage3.cascode, sf, 1.1 V, 90.0 °C |
| 4/0.59 | 21 | stage3.amplifier, fs, 1.3 V, -40.0 °C | -0 | stage3.cascode, sf, 1.1 V, 75.0 °C |
| 3/0.59 | 14 | stage3.amplifier, fs, 1.3 V, -40.0 °C | 7 | stage3.cascode, sf, 1.1 V, 60.0 °C |
| 4/0.62 | -34 | stage3.amplifier, fs, 1.3 V, -40.0 °C | 66 | stage3.cascode, sf, 1.1 V, -15.0 °C |
| 4/0.65 | -37 | stage3.amplifier, fs, 1.3 V, -40.0 °C | 68 | stage3.cascode, sf, 1.1 V, -20.0 °C |
