# ug_hdr_x4

| figure | condition | typ_3p30V_25C extracted | slow_3p00V_125C extracted | limit |
|---|---|---|---|---|
| Ioff | SLEEP high, VDDV at 0 V | 0.00072 nA | 0.101 uA | 0.15 nA |
