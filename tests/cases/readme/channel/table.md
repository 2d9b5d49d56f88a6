| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: shaper peak gain at 270 pF over 0 pF | at least 0.92 | 0.97236 |  | tt | 0.97236 | 0.97236 | met on the schematic |
| Shaper peak gain at 270 pF over that at 0 pF | at least 0.92 | 0.97128 |  | slow_hot_low_rc | 0.97128 | 0.97236 | met on the schematic |
| Shaper peak gain retention at 270 pF, stretch | at least 0.97 | 0.97128 |  | slow_hot_low_rc | 0.97128 | 0.97236 | met on the schematic (stretch) |
| ENC at 270 pF, 1 us peaking (.noise through the shaper) | at most 6000 | 4661.3 | e- | fast_hot | 3090.5 | 4661.3 | met on the schematic |
| ENC at 270 pF, stretch | at most 4000 | 4661.3 | e- | fast_hot | 3090.5 | 4661.3 | missed on the schematic (stretch) |
| CSA 10-90% rise time, 100 fC in 5 ns at 270 pF | at most 80 | 19.96 | ns | slow_hot_low_rc | 16.556 | 19.96 | met on the schematic |
| CSA loop phase margin with the bootstrap active, Cd 0 and 330 pF | at least 45 | 61.62 | deg | slow_cold cdet=0.0 | 61.62 | 78 | met on the schematic |
| Loop of the NMOS cascode's gain booster, at its output, Cd 0 and 330 pF | at least 45 | 70.6 | deg | fast_hot cdet=3.3e-10 | 70.6 | 73.6 | met on the schematic |
| Bootstrap follower local loop phase margin, Cd 0 and 330 pF | at least 45 | 62.9 | deg | fast_hot cdet=3.3e-10 | 62.9 | 130.1 | met on the schematic |
| Shaper OTA loop phase margin | at least 45 | 80 | deg | slow_cold | 80 | 88.6 | met on the schematic |
| Shaper peak INL, 10 to 400 fC at 270 pF, share of full scale | at most 1 | 0.66 | % | slow_cold | 0.14 | 0.66 | met on the schematic |
| Shaper peak INL with mismatch at the headroom corner | at most 1 | 0.71 | % | slow_cold sample 1 | 0.63 | 0.71 | met on the schematic |
| Supply current, idle, from a transient | at most 4.2 | 2.39 | mA | tt | 2.39 | 2.39 | met on the schematic |
| Shaper peak 20 ms after a supply ramp from 0 V, over the settled peak (100 fC, 270 pF) | at least 0.97, at most 1.03 | 1.0121 |  | slow_cold | 0.9958 | 1.0121 | met on the schematic |
| Model ENC against transistor ENC at 270 pF | at most 15 | 1.19 | % | tt | 1.19 | 1.19 | met on the schematic |
| Share of the input swing on the far side of Cd at 270 pF and 160 kHz, from the model's block runs | at least 0.9 | 0.96443 |  | slow_hot_low_rc | 0.96443 | 0.96812 | met on the schematic |
