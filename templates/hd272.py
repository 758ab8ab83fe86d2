# Icor source template, 2.72 um rows beside sky130_fd_sc_hd
from icor.sky130 import *

kit = 'sky130A'
library = 'icor_hd'
site = {'name': 'unithd', 'width': 460, 'height': 2720}

# rows and gates
unit_cell_width = 460
unit_cell_height = 2720

# The rows sit 0.37 um from the rails, 0.135 um further in than the kit's.
# lvtn stops 0.19 um short of VGND and the hvtp band reaches 0.19 um either
# side of VPWR, and both keep 0.18 um from every gate of ours (lvtn.4b and
# hvtp.4).
transistor_offset_y = 370

# Sites beyond the gate columns. An outer gate needs 0.47 um to its side,
# 10 nm more than one 0.46 um site, so every cell takes two.
frames = (2,)

# routing grid, in lclayout's coordinates
routing_grid_pitch_x = 115
grid_offset_x = 0
routing_grid_pitch_y = 170
grid_offset_y = 0
grid_ys = list(range(0, unit_cell_height + 1, routing_grid_pitch_y))

# pin tracks of the finished cell and met1 tracks of the row (pitch, offset),
# the kit's hd routing grid
pin_track = (460, 230)
met1_track = (340, 170)

# Device widths (nm). The source cells are not swept, and every finger is
# held to the least width. At 0.46 um pitch a width step between neighbouring
# gates cannot keep both poly.7 (0.25 um of diffusion past the wider gate)
# and poly.4 (0.075 um from the narrower one), which need 0.325 of the
# 0.31 um between the gates.
widths = {
    'min': 420,
    'step': 150,
    'tree': [420],
    'tree_fingers': [1],
    'load': [420],
    'largest': {'n': 420, 'p': 420},
}
sizing_band = 0.05

# The dual-rail trees do not route in one diffusion on these rows. After
# lclayout's placement fails, it is tried again split into runs of three
# devices and then of two, each break two columns wide.
split_runs = (3, 2)

# Rows slide against each other to the offset with the fewest columns whose
# n and p gates differ (icor.place.apart), because the 1.14 um between the
# rows holds few pairs of gate contacts.
slide = 'gates'

# Least channel in nm for each finger count. A gate contact between the rows
# needs 0.19 + 0.17 + 0.235 um. Not measured with the router on this template.
min_channel = {1: 595, 2: 595}

# Wells and implants as the kit's hd cells draw them, so that the cells abut
# the kit's: nsdm up to 1.015 um, psdm from 1.355 um. lvtn keeps 0.19 um from
# the rail, so that it stays clear of the lvtn across the rail where a kit
# cell without lvtn stands beside.
nwell_y = 1305
nwell_overhang = 190
implant_y = (1015, 1355)
lvtn_y = (190, 1015)

# The kit's cells carry hvtp from 1.25 um to the top edge, and ours have no
# hvt device. A band of hvtp across the VPWR rail, clear of the pfet
# channels, joins the kit's hvtp on each side, so two kit cells placed
# diagonally across the rail never meet at one corner.
hvtp_band = (2530, 2910)

# The kit's npc runs to the cell side, so ours keeps the whole of npc.2 from it.
edge_margins = dict(edge_margins, npc=270)

# rails: met1 and li1 widths, mcons on the site centres
rails = {'met1': 480, 'li1': power_rail_width, 'mcon_pitch': 460, 'mcon_offset': 230}

# well and substrate ties of the tap cell: y spans of the two tap diffusions,
# and the logic implant along each rail, 0.19 um inside and outside the cell
# as in the kit's cells
tap = {'width': 170, 'ptap': (320, 845), 'ntap': (1525, 2400)}
tap_rail_implant = (190, 190)
