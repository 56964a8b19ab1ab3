| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in_window with ref and fb aligned | at least 1 | 1 |  | tt_rc_low temp=27.0 | 1 | 1 | met on the schematic |
| in_window with fb 100 ps early | at least 1 | 1 |  | tt_rc_low temp=27.0 | 1 | 1 | met on the schematic |
| in_window with fb 200 ps early, slow corner at -40 C | at most 0 | 0 |  | tt_rc_low temp=27.0 | 0 | 0 | met on the schematic |
| in_window with fb 100 ps late, fast corner at 125 C and 1.71 V | at least 1 | 0 |  | tt_rc_low temp=27.0 vdd=1.71 | 0 | 0 | missed on the schematic |
