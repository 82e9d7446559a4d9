# Stack width ratios
#
# Written by sizing/report.py from make sizing. Each ratio is W'/W, the width of
# every device of a 2-stack or 3-stack over the width of one device with the same
# on-current, at 1.2 V (_1p2) and at the near-threshold supply (_nt). The nmos and
# pmos entries come from equation 3 of the fitted transregional model, the direct
# entries from the ngspice width search with fingers near the reference width.
return [dict create \
    nmos {stack2_1p2 1.87 stack2_nt 2.82 stack3_1p2 2.76 stack3_nt 4.67} \
    pmos {stack2_1p2 2.15 stack2_nt 2.46 stack3_1p2 3.31 stack3_nt 3.92} \
    direct {nmos {stack2_1p2 1.89 stack2_nt 2.86 stack3_1p2 2.78 stack3_nt 4.76} pmos {stack2_1p2 2.15 stack2_nt 2.44 stack3_1p2 3.32 stack3_nt 3.94}} \
    near_threshold_v 0.46]
