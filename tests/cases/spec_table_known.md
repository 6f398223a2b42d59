| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT at 1 mA | at least 1.152, at most 1.248 | 1.2056 | V | tt vin=3.3 | 1.2056 | 1.2056 | met on the schematic |
| ripple at 2 mA | at most 40 | 102.9 | mV | ss_hot vin=3.6 | 13.6 | 102.9 | missed on the schematic |
