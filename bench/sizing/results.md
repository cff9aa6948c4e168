| cand | corner | tpLH ps | tpHL ps | Q(VDDH)/cyc fC | Q(VDD)/cyc fC | I(VDDH) A=1 | I(VDDH) A=0 | I(VDD) A=1 | I(VDD) A=0 | X ok | HVn/HVp/LVn/LVp |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt | 455 | 617 | 198.7 | 11.5 | FAIL | FAIL | FAIL | FAIL | yes | 5/6/1/1 |
