# Slice template
#
# Lengths are in microns from the slice origin (lower left corner). The upper
# row is the lower row mirrored about the VDD rail centre, so row-local values
# are given for the lower row only. doc/template.md gives the column budget
# that these numbers were chosen from.

dict create \
    height          8.16 \
    track_pitch     0.48 \
    track_offset    0.24 \
    pitch_tracks    14 \
    rail_width      0.44 \
    vss_rail        {0.00 0.44} \
    vdd_rail        {3.86 4.30} \
    vss_rail_top    {7.72 8.16} \
    nwell           {2.25 5.91} \
    taps            {VSS {6.15 6.53 0.52} VDD {6.15 6.48 0.40}} \
    tap_edge        0.19 \
    nmos_band       {0.58 1.32} \
    pmos_band       {2.60 3.72} \
    levels          {1.54 1.96 2.38} \
    level_width     0.22 \
    carry_y         1.96 \
    clock_y         {K 2.38 KS 5.78} \
    clocks          {mirror {} domino {K KA KS KSA} dmla {K KA KS KSA}
                     dmlb {K KB KS KSB} maj_dmla {K KA} maj_dmlb {K KB}} \
    supply_tracks   {VSS 0 VDD 13} \
    pin_tracks      {A 3 B 7 S 1} \
    edge_keepout    0.14
