# Loop sweep: corners ss_hot, N 12 (schematic)

Rows as signoff judged them; each run's figures in doc/corners.csv.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power at 600 MHz, all blocks (transistor loop run; logic by OpenSTA estimate) | at most 20 |  | mW |  |  |  | not measured |
| Whole loop on transistors: peak-to-peak phase error over the last 15 reference cycles of the run | at most 20 |  | ps |  |  |  | not measured |
| Whole loop on transistors at every corner: peak-to-peak phase error once settled | at most 20 |  | ps |  |  |  | not measured |
| Phase error that the transistor loop removed (start against settled mean) | at least 30 |  | ps |  |  |  | not measured |
| Reference periods of the transistor loop without exactly N oscillator cycles | at most 0 |  |  |  |  |  | not measured |
| Phase-detector decisions of the wrong sign in the transistor loop, error beyond 5 ps | at most 0 |  |  |  |  |  | not measured |
