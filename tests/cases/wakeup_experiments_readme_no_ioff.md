# ug_hdr_x4

| figure | condition | typ_3p30V_25C extracted | slow_3p00V_125C extracted | limit |
|---|---|---|---|---|
| Ron | VDD pillar to VDDV rail, 10 mV drop, SLEEP low | 901.0 Ohm | 1497.2 Ohm | 1630 Ohm |
