| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Dead time, avalanche onset to 90% of excess bias, worst pixel | at most 30 | 12.5 | ns | typ dsel=1 | 8.5 | 12.5 | met on the schematic |
| Address setup margin at the latches, default delay code, fixed-seed mismatch | at least 200 | 1600 | ps | typ sample 2 | 1600 | 1900 | met on the schematic |
| Detected count, model against transistors, seeded 10 us Poisson sequence at 10 Mcount/s | at most 5 |  | % |  |  |  | not measured |
| Dead time, stretch | at most 15 | 12.5 | ns | typ dsel=1 | 8.5 | 12.5 | met on the schematic (stretch) |
