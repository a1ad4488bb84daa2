| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop rise time, 10 to 90 %, of the preamplifier alone at 10 fC, with the 4 pF pad and the discriminator input as its load | at most 1 | 0.9214 | ns | slow_cold temp=70 | 0.73223 | 0.9214 | met |
| Preamplifier layout area, printed | no limit | 967.44 | um2 | the bounding box of preamp | 967.44 | 967.44 | measured (stretch) |
