| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Detector responsivity at 606 GHz, 0.4 uW available, open circuit, RF on minus off | at least 160 |  | V/W |  |  |  | not measured |
