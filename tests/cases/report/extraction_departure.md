# Extraction and fit

| Figure | nmos_rvt | pmos_rvt |
| --- | --- | --- |
| I_S (A) | 3.83e-07 | 1.907e-07 |
| Departure at i_f = 0.1 | 1.003 | 0.9984 |
| Departure at i_f = 1 | 0.9944 | 1.005 |
| Departure at i_f = 10 | 1.097 | 1.005 |
| Departure at i_f = 100 | 2.492 | 1.261 |
