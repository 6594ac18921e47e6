| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDD current at 50 kS/s, transistors | at most 200 | 61.25 | uA | ff_hot | 42.5 | 61.25 | met on the schematic |
| CMFB loop phase margin, first preamp | at least 60 | 65.408 | deg | ff_hot | 65.408 | 75.1 | met |
| Comparator offset, 3 mismatch samples | no limit | 1.2 | mV | ss_cold sample 1 | -0.5 | 1.2 | measured on the schematic (stretch) |
| Worst \|DNL\|, model with extracted string, 20 mismatch samples | at most 0.5 |  | LSB |  |  |  | not measured |
| Worst coarse-row transition settled to 0.25 LSB, extracted string | at most 700 | 620.1 | ns | ss_cold | 620.1 | 620.1 | met |
| SFDR of a coherent 4096-point sine, model | at least 68 | 66.2 | dB | tt | 66.2 | 70.4 | missed (stretch) |
| Typical gain word leaves at least 2 LSB of trim range on either side | at least 4, at most 11 | 9 |  | tt | 9 | 9 | met on the schematic |
