| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rail from 0 V into 10 pF \|\| 1 MOhm passes 1.1 V, extracted core | at most 1 | 0.67398 | us | ss | 0.63214 | 0.67398 | met |
