| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated output VOUT | at least 0.9, at most 1.1 | 0.9699 | V | ss_1v62_0c iload=0.0005 | 0.9699 | 1.0002 | met on the schematic |
| Mismatch sigma of VOUT | at most 0.012 | 0.0053268 | V | tt_1v80_27c iload=0.0005, sigma of 30 samples | 0.0053268 | 0.0053268 | met on the schematic |
| Loop phase margin | at least 50 | 70.6 | deg | tt_1v80_27c iload=0 | 70.6 | 86.1 | met on the schematic |
| PD release to READY | at most 250 | 187.5 | us | ss_1v62_0c iload=0.0005 | 154.5 | 187.5 | met on the schematic |
