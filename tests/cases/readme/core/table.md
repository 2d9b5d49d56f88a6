| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peak gain at 270 pF over that at 0 pF, with the extracted core | at least 0.92 | 0.97239 |  | slow_hot_low_rc | 0.97239 | 0.97302 | met |
