| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in_window with ref and fb aligned | at least 1 | 1 |  | ss_cold temp=-40.0 | 1 | 1 | met on the schematic |
| in_window with fb 100 ps early | at least 1 | 1 |  | ss_cold temp=-40.0 | 1 | 1 | met on the schematic |
| in_window with fb 200 ps early, slow corner at -40 C | at most 0 | 0 |  | ss_cold temp=-40.0 | 0 | 0 | met on the schematic |
| in_window with fb 100 ps late, fast corner at 125 C and 1.71 V | at least 1 | 1 |  | ss_cold temp=-40.0 vdd=1.71 | 1 | 1 | met on the schematic |
