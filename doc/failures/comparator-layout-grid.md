# Comparator layout: a jumper off the grid

The first Magic run of the redrawn comparator (six tail units, nine mirror units, the band limit as M13) reported two via3 width errors (V3.a, 0.195 um against 0.2 um) at one metal4 jumper. Each jumper sits at the mean of its net's track positions, and with nine mirror units that mean fell between two points of the 5 nm grid; the script rounds each edge of a via pad on its own, so one edge went down and the other up. Each jumper position is now rounded to 10 nm before its vias are drawn, and Magic's check in the layout script and the kit's deck in `signoff run signoff/comparator.toml` report no error.
