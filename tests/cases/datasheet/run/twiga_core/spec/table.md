| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core voltage gain OUT/G at 7 GHz, top code, RD and mixer load, extracted core | at least 3 | 3.2101 | dB | ss_cold | 3.2101 | 5.4321 | met |
