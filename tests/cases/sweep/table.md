| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of the OTA | at least 60 | 70.5 | dB | ss_cold_1v98 | 70.5 | 95 | met |
| wake | at most 300 | 210 | ns | tt sample 2 | 210 | 210 | met on the schematic |
