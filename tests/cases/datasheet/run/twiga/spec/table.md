| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain at 7 GHz, top setting, typical | at least 13 | 13.111 | dB | tt | 13.111 | 13.111 | met on the schematic |
| Voltage gain at 7 GHz, top setting | at least 10 | 9.8765 | dB | ss_cold | 9.8765 | 13.111 | missed on the schematic |
| NF at 7 GHz, top setting, from .noise | at most 5 | 4.4444 | dB | ss_hot | 2.9876 | 4.4444 | met on the schematic |
| Share of mismatch samples meeting gain_top and nf at ss_hot | at least 0.95 | 0.98 |  | ss_hot, mean of 50 samples | 0.98 | 0.98 | met on the schematic |
| Model against transistors, top-setting gain at 7 GHz | at most 0.5 |  | dB |  |  |  | not measured |
