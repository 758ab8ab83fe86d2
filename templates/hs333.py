# Icor high-speed template, 3.33 um rows
from icor.sky130 import *

kit = 'sky130A'
library = 'icor_hs'
site = {'name': 'icor_hs_site', 'width': 480, 'height': 3330}

# rows and gates
unit_cell_width = 480
unit_cell_height = 3330
transistor_offset_y = 235

# Sites beyond the gate columns, tried in turn. In one, each outer gate sits
# a site from its side; a cell that routes in no candidate there takes two.
frames = (1, 2)

# routing grid, in lclayout's coordinates
routing_grid_pitch_x = 120
grid_offset_x = 0
routing_grid_pitch_y = 185
grid_offset_y = 0
grid_ys = list(range(0, unit_cell_height + 1, routing_grid_pitch_y))

# pin tracks of the finished cell and met1 tracks of the row (pitch, offset)
pin_track = (480, 240)
met1_track = (370, 185)

# device widths (nm)
widths = {
    'min': 420,
    'step': 150,
    'tree': [420, 570, 720],
    'tree_fingers': [1, 2],
    'load': [420, 570, 720, 870, 1020],
    'largest': {'n': 720, 'p': 1020},
}
sizing_band = 0.05

# Characterisation grid of a drive-1 cell: input slews (20 to 80%) and output
# loads, which scale with the drive. The sizing bench drives its candidates
# with the middle slew. Each output of a drive-1 candidate drives fanout
# copies of its own input pair and the wire, and a drive-2 candidate twice
# both, with copies of the chosen drive-1 point.
timing = {'slews_ps': [10, 25, 50, 150, 500], 'loads_ff': [0.5, 2, 5, 12, 30], 'fanout': 4, 'wire_ff': 0.6}

# Least channel between the n and p diffusions, in nm, for each finger count
# of the trees. make channel at 50818cb routed dvnand2_1 at every point, so
# both take the narrowest channel of the grid and the sizing skips no point.
min_channel = {1: 1120, 2: 1120}

# wells and implants, the same y in every cell
nwell_y = 1595
nwell_overhang = 190
implant_y = 1595
lvtn_y = 1595

# rails: met1 and li1 widths, mcons on the site centres
rails = {'met1': 480, 'li1': power_rail_width, 'mcon_pitch': 480, 'mcon_offset': 240}

# well and substrate ties of the tap cell: y spans of the two tap diffusions
tap = {'width': 170, 'ptap': (505, 1090), 'ntap': (2100, 2825)}

# The tap carries the logic implant this far from each rail, so each tie
# stays this far plus implant_enclosure from its rail.
tap_rail_implant = 380
