# Slice template
#
# Every slice, the mode driver and every array are drawn from these numbers.
# Lengths are in microns from the slice origin (lower left corner). The upper
# row is the lower row mirrored about the VDD rail centre, so row-local values
# are given for the lower row only.

dict create \
    height          9.24 \
    track_pitch     0.48 \
    track_offset    0.24 \
    pitch_tracks    15 \
    rail_width      0.44 \
    vss_rail        {0.00 0.44} \
    vdd_rail        {4.40 4.84} \
    vss_rail_top    {8.80 9.24} \
    nwell           {3.10 6.14} \
    tap_height      0.30 \
    tap_x           {0.30 1.90} \
    nmos_band       {0.58 1.08} \
    pmos_band       {3.52 4.22} \
    levels          {1.30 1.70 2.10 2.50 2.90 3.30} \
    level_width     0.22 \
    carry_y         2.10 \
    clock_y         {KA 2.90 KB 3.30 KSA 6.34 KSB 5.94} \
    supply_tracks   {VSS 0 VDD 14} \
    pin_tracks      {A 1 B 2 S 9} \
    edge_keepout    0.14
