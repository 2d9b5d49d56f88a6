| Figure | Limit | Worst | Where | Status | Run | Source |
|---|---|---|---|---|---|---|
| Gain retention at 270 pF | at least 0.92 | 0.9713 | slow_hot_low_rc | met | channel | extracted core |
| ENC at 270 pF (e- rms) | at most 6000 | 4661 | fast_hot | met | channel | extracted core |
| CSA rise time at 270 pF (ns) | at most 80 | 20.0 | slow_hot_low_rc | met | channel | extracted core |
| CSA phase margin (deg) | at least 45 | 61.6 | slow_cold, Cd 0 | met | channel | extracted core |
| Booster phase margin (deg) | at least 45 | 70.6 | fast_hot, Cd 330 pF | met | channel | extracted core |
| Follower phase margin (deg) | at least 45 | 62.9 | fast_hot, Cd 330 pF | met | channel | extracted core |
| Shaper phase margin (deg) | at least 45 | 80.0 | slow_cold | met | channel | extracted core |
| INL, 10 to 400 fC (%) | at most 1 | 0.66 | slow_cold | met | channel | extracted core |
| Supply current (mA) | at most 4.2 at tt | 2.39 | tt | met | channel | extracted core |
| Start-up, peak after ramp over settled | 0.97 to 1.03 | 1.0121 | slow_cold | met | channel | extracted core |
| ENC at 270 pF, stretch (e- rms) | at most 4000 (stretch) | 4661 | fast_hot | missed | channel | extracted core |
| Gain retention at 270 pF, stretch | at least 0.97 (stretch) | 0.9713 | slow_hot_low_rc | met | channel | extracted core |
| Gain retention, core configuration | at least 0.92 | 0.9724 | slow_hot_low_rc | met | core | extracted core |
| Model ENC against the transistors' (%) | at most 15 at tt | 1.2 | tt | met | channel | model and extracted core |
