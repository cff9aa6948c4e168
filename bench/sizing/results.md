| cand | corner | tpLH ps | tpHL ps | Q(VDDH)/cyc fC | Q(VDD)/cyc fC | I(VDDH) A=1 | I(VDDH) A=0 | I(VDD) A=1 | I(VDD) A=0 | X ok | HVn/HVp/LVn/LVp |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | ss | 1309 | 1406 | 222.9 | 10.2 | 7.42e-09 | 4.55e-09 | 5.04e-10 | 1.69e-10 | yes | 5/6/1/1 |
