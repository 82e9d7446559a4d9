# Stack width ratios
#
# Written by sizing/report.py from make sizing. Each ratio is W'/W, the width of
# every device of a 2-stack or 3-stack over the width of one device with the same
# on-current, at 1.2 V (_1p2) and at the near-threshold supply (_nt). The nmos and
# pmos entries come from equation 3 of the fitted transregional model, the direct
# entries from the ngspice width search. See sizing/results.md for where the two
# disagree.
return [dict create \
    nmos {stack2_1p2 1.87 stack2_nt 2.82 stack3_1p2 2.76 stack3_nt 4.67} \
    pmos {stack2_1p2 2.15 stack2_nt 2.46 stack3_1p2 3.31 stack3_nt 3.92} \
    direct {nmos {stack2_1p2 1.77 stack2_nt 2.22 stack3_1p2 2.50 stack3_nt 3.22} pmos {stack2_1p2 2.18 stack2_nt 2.37 stack3_1p2 3.40 stack3_nt 3.78}} \
    near_threshold_v 0.46]
