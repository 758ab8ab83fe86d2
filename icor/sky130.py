# SKY130 rules shared by the templates
from lclayout.layout.layers import *

db_unit = 1e-9
manufacturing_grid = 5
transistor_channel_width_sizing = 1

# devices
gate_length = 150
gate_length_nmos = 150
gate_length_pmos = 150
gate_extension = 130
minimum_gate_width_nfet = 420
minimum_gate_width_pfet = 420

# Spacing (poly.2, poly.4, licon.2, licon.11, licon.14, li.3, ct.2, met1.2,
# nwell.2a, difftap.3). A poly contact keeps 0.235 um from p diffusion, the
# licon.9 + psdm.5a that Magic checks, where the kit's KLayout deck asks 0.19.
min_spacing = {
    (l_ndiffusion, l_ndiffusion): 270,
    (l_pdiffusion, l_ndiffusion): 270,
    (l_pdiffusion, l_pdiffusion): 270,
    (l_ndiffusion, l_poly_contact): 190,
    (l_pdiffusion, l_poly_contact): 235,
    (l_nwell, l_nwell): 1270,
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): 1270,
    (l_poly, l_ndiffusion): 75,
    (l_poly, l_pdiffusion): 75,
    (l_poly, l_poly): 210,
    (l_poly, l_pdiff_contact): 55,
    (l_poly, l_ndiff_contact): 55,
    (l_pdiff_contact, l_pdiff_contact): 170,
    (l_ndiff_contact, l_ndiff_contact): 170,
    (l_pdiff_contact, l_ndiff_contact): 170,
    (l_poly_contact, l_pdiff_contact): 170,
    (l_poly_contact, l_ndiff_contact): 170,
    (l_poly_contact, l_poly_contact): 170,
    (l_metal1, l_metal1): 170,
    (l_via1, l_via1): 190,
    (l_metal2, l_metal2): 140,
}

# widths; lclayout's metal1 is li1, its via1 is mcon and its metal2 is met1
wire_width = {l_ndiffusion: 150, l_pdiffusion: 150, l_poly: 150, l_metal1: 170, l_metal2: 140}
wire_width_horizontal = dict(wire_width)
minimum_width = {l_ndiffusion: 150, l_pdiffusion: 150, l_poly: 150, l_metal1: 170, l_metal2: 140}
minimum_pin_width = 170
via_size = {l_poly_contact: 170, l_ndiff_contact: 170, l_pdiff_contact: 170, l_via1: 170}

# Enclosures that lclayout draws as squares. The directional parts of li.5
# and licon.8a are added by icor.place, so only the all-round part is here.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 60,
    (l_pdiffusion, l_pdiff_contact): 60,
    (l_poly, l_poly_contact): 50,
    (l_metal1, l_ndiff_contact): 0,
    (l_metal1, l_pdiff_contact): 0,
    (l_metal1, l_poly_contact): 0,
    (l_metal1, l_via1): 0,
    (l_metal2, l_via1): 30,
    (l_nplus, l_ndiff_contact): 120,
    (l_pplus, l_pdiff_contact): 120,
}

# Extra enclosure in x and y of a poly contact (poly licon.8a, li1 li.5) and of
# an mcon (met1.5). The met1 pads are always long in x, as the kit's L1M1_PR is,
# so two pads on neighbouring met1 tracks keep exactly the 0.14 um of met1.2.
# Both li1 pads are 0.17 x 0.33 um, the least area of li.6, because a pin or a
# via stack may have no other li1.
via_pads = {
    l_poly_contact: {l_poly: (50, 80), l_metal1: (0, 80)},
    l_via1: {l_metal2: (60, 30), l_metal1: (0, 80)},
}
diff_contact_pitch = 340

# Contacts and diffusion end on each side of a one-column break: licons 0.215 um
# from the gate centre (licon.11) and diffusion 0.04 um past them (licon.5a),
# which leaves the 0.27 um of difftap.3 between the two sides at 0.48 um pitch.
break_contact = 215
break_reach = 340
diff_contact_enclosure = 60
li1_contact_extension = 80

# lclayout fills notches below these widths without looking at other layers.
# On poly it grew poly towards diffusion and left off-grid vertices, so poly
# is left out and the router closes poly gaps of one net itself.
minimum_notch = {l_ndiffusion: 150, l_pdiffusion: 150, l_metal1: 170, l_metal2: 140}
min_area = {l_metal1: 56100}
connectable_layers = {l_nwell, l_pwell}

# Router costs. met1 costs twice li1 and an mcon two li1 grid steps, so short
# hops stay on li1 and the block router keeps most met1 tracks. Every cell was
# routed with a corner cost of 1, because lclayout's HVGraphRouter never hands
# its own penalty on, so icor.route keeps 1.
orientation_change_penalty = 1
weights_horizontal = {l_poly: 5000, l_metal1: 100, l_metal2: 200}
weights_vertical = {l_poly: 5000, l_metal1: 100}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 24000,
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
}
multi_via = {}
routing_layers = {l_poly: 'hv', l_metal1: 'hv', l_metal2: 'h'}
power_layer = [l_metal1]
pin_layer = l_metal1
power_rail_width = 170

# GDS layers of the kit
gds = {
    'diff': (65, 20), 'tap': (65, 44), 'nwell': (64, 20), 'poly': (66, 20),
    'licon': (66, 44), 'li1': (67, 20), 'mcon': (67, 44), 'met1': (68, 20),
    'nsdm': (93, 44), 'psdm': (94, 20), 'npc': (95, 20), 'lvtn': (125, 44), 'hvtp': (78, 44),
    'standardc': (81, 4), 'boundary': (235, 4),
    'li1_label': (67, 5), 'li1_pin': (67, 16), 'met1_label': (68, 5), 'met1_pin': (68, 16),
    'nwell_label': (64, 5), 'nwell_pin': (64, 16), 'pwell_label': (64, 59), 'pwell_pin': (122, 16),
}

output_map = {
    l_ndiffusion: gds['diff'], l_pdiffusion: gds['diff'], l_poly: gds['poly'],
    l_poly_contact: gds['licon'], l_ndiff_contact: gds['licon'], l_pdiff_contact: gds['licon'],
    l_metal1: gds['li1'], l_metal1_label: gds['li1_label'], l_metal1_pin: gds['li1_pin'],
    l_via1: gds['mcon'], l_metal2: gds['met1'], l_abutment_box: gds['boundary'],
}
output_writers = []

# npc grown around poly contacts and bridged as the kit's Magic rules do, kept
# licon.4's 0.09 um from every diffusion licon
npc = {'enclosure': 100, 'space': 270, 'licon_space': 90}
implant_enclosure = 125
tap_contact_enclosure = 120
body_pin = 170

# half spacings that finish keeps inside the cell side
edge_margins = {'diff': 135, 'tap': 135, 'poly': 105, 'licon': 85, 'li1': 85, 'npc': 135, 'mcon': 95, 'met1': 70}

# Pin landings: the kit's L1M1_PR via (cut and met1 pad) that the block router
# drops on a pin, the met1 clearance it needs, and how far along its track in x
# other nets keep their met1 from a pin.
landing_via = {'cut': 170, 'met1': (290, 230)}
landing_clearance = 140
pin_keepout = 400
