# Target template moved onto a kit that this machine lacks
from icor.sky130 import *

kit = 'nokit'
library = 'icor_hs'
site = {'name': 'icor_hs_site', 'width': 480, 'height': 3330}

# rows and gates
unit_cell_width = 480
unit_cell_height = 3330
transistor_offset_y = 235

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

# Least space between the n and p diffusions in which dvnand2_1 routes with
# met1 in use (make channel), for each finger count of the trees. The sizing
# grid skips pairs that leave less.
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
