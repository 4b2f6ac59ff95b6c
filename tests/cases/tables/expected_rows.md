| Figure | tt | ss_hot | Limit | Run | Source |
|---|---|---|---|---|---|
| Highest frequency | 7.57 GHz | 5.95 GHz | at least 5 GHz | osc | schematic |
| Static phase error | +0.49 ps | -1.25 ps | ±20 ps | loop, settling run | schematic |
| Phase error with mismatch | 2.25 ps |  | at most 20 ps | rows | schematic |
| Logic power | not run |  | at most 12 mW | flow | ORFS |
| Locked | yes | no | yes (own row) | loop | schematic |
