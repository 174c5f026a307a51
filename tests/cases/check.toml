# Layouts for tests/test_check.py, drawn by its helper. Lengths are in nm.
#
# Every case starts from one row DL MA MB MB MA DR of n-channel devices (W 2000, L 1000, two fingers
# for members and one for dummies) inside one p+ tap ring on VSS, with each dummy tied to the ring.
# A case changes only what it names:
#
#   rows          device names per row, bottom row first; names not in devices are dummies
#   devices       members of the group, written to the JSON
#   polarity      the group's polarity in the JSON
#   implant       source-drain implant of every device (n, p or none), the polarity if not given
#   rings         tap rings, innermost first, each with implant and net, and optionally gap (a cut
#                 of that width in its left side) and crossed (li1 on its top and bottom only, so a
#                 tie can pass over it, so those sides have no contacts); contacts sit on every
#                 side at pitch (340 if not given) except the sides named in bare, and stretch
#                 leaves that length bare in the middle of the bottom side
#   well          an n-well over the devices and the innermost ring, or "frame" for one under
#                 that ring only
#   well_margin   the well's extent past the ring (180 if not given)
#   wrap          the cell is instanced in a new top cell under this name ("" for no name)
#   sizes         per device name: w, l, dy (a shift up, ties included), gap (gate edge to gate
#                 edge towards the row middle), ring (the ring a dummy is tied to, 1 for the
#                 innermost) and net (a dummy tied to no ring, labelled with this net)
#   json_devices  devices written to the JSON in place of the drawn ones
#   fault         gds_missing, gds_garbled, json_missing, json_garbled or json_keys
#   expect        one phrase for each finding, or for status 2 a phrase of the error
#   status        exit status of the check

[clean]
expect = []
status = 0

[two_rows]
rows = [["DL", "MA", "MB", "MB", "MA", "DR"], ["DL2", "MB", "MA", "MA", "MB", "DR2"]]
expect = []
status = 0

[two_rows_upper_short]
rows = [["DL", "MA", "MB", "MB", "MA", "DR"], ["DL2", "MB", "MA", "MA", "MB", "DR2"]]
sizes = { DR2 = { w = 1995 } }
expect = ["row 2: right dummy size"]
status = 1

# dummy size

[dummy_w_short]
sizes = { DL = { w = 1995 } }
expect = ["row 1: left dummy size W 1.995 x L 1 um"]
status = 1

[dummy_w_long]
sizes = { DR = { w = 2005 } }
expect = ["row 1: right dummy size W 2.005 x L 1 um"]
status = 1

[dummy_l_short]
sizes = { DR = { l = 995 } }
expect = ["row 1: right dummy size W 2 x L 0.995 um"]
status = 1

[nearest_dummy_right_size]
rows = [["DO", "DL", "MA", "MB", "MB", "MA", "DR"]]
sizes = { DO = { w = 1995 } }
expect = []
status = 0

[nearest_dummy_short]
rows = [["DO", "DL", "MA", "MB", "MB", "MA", "DR"]]
sizes = { DL = { w = 1995 } }
expect = ["row 1: left dummy size"]
status = 1

# reach

[reach_inside]
sizes = { DL = { gap = 1500 }, DR = { gap = 1500 } }
expect = []
status = 0

[reach_past_left]
sizes = { DL = { gap = 1505 } }
expect = ["row 1: no dummy at the left end within 1.5 um (nearest gate 1.505 um away)"]
status = 1

[reach_past_right]
sizes = { DR = { gap = 1505 } }
expect = ["row 1: no dummy at the right end within 1.5 um"]
status = 1

# dummies level with their row

[dummy_up_under_grid]
sizes = { DL = { dy = 4 } }
expect = []
status = 0

[dummy_up_one_grid]
sizes = { DL = { dy = 5 } }
expect = ["row 1: left dummy is off its row (its diffusion 0.005 um from the end device's)"]
status = 1

[dummy_down_one_grid]
sizes = { DR = { dy = -5 } }
expect = ["row 1: right dummy is off its row (its diffusion -0.005 um from the end device's)"]
status = 1

[dummy_down_half_width]
sizes = { DR = { dy = -1000 } }
expect = ["row 1: right dummy is off its row (its diffusion -1 um"]
status = 1

# missing dummies

[left_missing]
rows = [["MA", "MB", "MB", "MA", "DR"]]
expect = ["row 1: no dummy at the left end"]
status = 1

[right_missing]
rows = [["DL", "MA", "MB", "MB", "MA"]]
expect = ["row 1: no dummy at the right end"]
status = 1

# dummy nets

[left_dummy_on_source]
sizes = { DL = { net = "S" } }
expect = ["row 1: left dummy is not on the ring net VSS (gate on S, source on S, drain on S)"]
status = 1

[right_dummy_on_source]
sizes = { DR = { net = "S" } }
expect = ["row 1: right dummy is not on the ring net VSS"]
status = 1

# rings

[ring_gap]
rings = [{ implant = "p", net = "VSS", gap = 5 }]
expect = ["no closed p+ tap ring encloses the group"]
status = 1

[two_rings_tied_inner]
rings = [{ implant = "p", net = "B" }, { implant = "p", net = "VSS" }]
expect = []
status = 0

[two_rings_tied_outer]
rings = [{ implant = "p", net = "B", crossed = true }, { implant = "p", net = "VSS" }]
sizes = { DL = { ring = 2 }, DR = { ring = 2 } }
expect = ["the left side of its p+ tap ring has no tap contacts",
          "the right side of its p+ tap ring has no tap contacts",
          "row 1: left dummy is not on the ring net B (gate on VSS",
          "row 1: right dummy is not on the ring net B (gate on VSS"]
status = 1

# contacts along each ring side

[ring_contacts_at_rule_pitch]
rings = [{ implant = "p", net = "VSS", pitch = 340 }]
expect = []
status = 0

[ring_side_bare]
rings = [{ implant = "p", net = "VSS", bare = ["bottom"] }]
expect = ["the bottom side of its p+ tap ring has no tap contacts"]
status = 1

[ring_sides_bare]
rings = [{ implant = "p", net = "VSS", bare = ["top", "right"] }]
expect = ["the top side of its p+ tap ring has no tap contacts",
          "the right side of its p+ tap ring has no tap contacts"]
status = 1

[ring_stretch_at_limit]
rings = [{ implant = "p", net = "VSS", stretch = 6000 }]
expect = []
status = 0

[ring_stretch_past_limit]
rings = [{ implant = "p", net = "VSS", stretch = 6005 }]
expect = ["the bottom side of its p+ tap ring has 6.005 um without a tap contact (at most 6 um)"]
status = 1

[ring_contacts_sparse]
rings = [{ implant = "p", net = "VSS", pitch = 6180 }]
expect = ["the bottom side of its p+ tap ring has 6.01 um without a tap contact",
          "the top side of its p+ tap ring has 6.01 um without a tap contact"]
status = 1

# p-channel group in an n-well floated on its source

[p_well]
polarity = "p"
well = true
rings = [{ implant = "n", net = "S" }, { implant = "p", net = "VSS" }]
expect = []
status = 0

[p_well_on_supply]
polarity = "p"
well = true
rings = [{ implant = "n", net = "VDD" }]
expect = []
status = 0

[p_well_floating_no_p_ring]
polarity = "p"
well = true
rings = [{ implant = "n", net = "S" }]
expect = ["floating n-well on S: no closed p+ tap ring encloses the well"]
status = 1

[p_well_floating_p_ring_bare_side]
polarity = "p"
well = true
rings = [{ implant = "n", net = "S" }, { implant = "p", net = "VSS", bare = ["left"] }]
expect = ["floating n-well on S: the left side of its p+ tap ring has no tap contacts"]
status = 1

[p_well_past_ring]
polarity = "p"
well = true
well_margin = 1000
rings = [{ implant = "n", net = "VDD" }]
expect = []
status = 0

[p_well_under_ring_only]
polarity = "p"
well = "frame"
rings = [{ implant = "n", net = "VDD" }]
expect = ["gates lie outside the n-well that its ring taps"]
status = 1

[p_well_p_ring]
polarity = "p"
well = true
rings = [{ implant = "p", net = "S" }, { implant = "p", net = "VSS" }]
expect = ["no closed n+ tap ring in n-well encloses the group"]
status = 1

[p_ring_without_well]
polarity = "p"
rings = [{ implant = "n", net = "S" }]
expect = ["no closed n+ tap ring in n-well encloses the group"]
status = 1

# polarity

[polarity_layout_n_json_p]
polarity = "p"
implant = "n"
expect = ["polarity n in the layout disagrees with p in the JSON",
          "no closed n+ tap ring in n-well encloses the group"]
status = 1

[polarity_layout_p_json_n]
polarity = "n"
implant = "p"
well = true
rings = [{ implant = "n", net = "S" }, { implant = "p", net = "VSS" }]
expect = ["polarity p in the layout disagrees with n in the JSON",
          "gates lie in an n-well",
          "row 1: left dummy is not on the ring net VSS (gate on S",
          "row 1: right dummy is not on the ring net VSS (gate on S"]
status = 1

# nested cells

[nested]
wrap = "X0"
expect = []
status = 0

[nested_short]
wrap = "X0"
sizes = { DL = { w = 1995 } }
expect = ["row 1: left dummy size"]
status = 1

[nested_unnamed]
wrap = ""
expect = []
status = 0

# inputs that can't be checked

[gds_missing]
fault = "gds_missing"
expect = ["no such GDS"]
status = 2

[gds_garbled]
fault = "gds_garbled"
expect = ["not a readable GDS"]
status = 2

[json_missing]
fault = "json_missing"
expect = ["no such JSON"]
status = 2

[json_garbled]
fault = "json_garbled"
expect = ["not readable JSON"]
status = 2

[json_keys]
fault = "json_keys"
expect = ["no groups with name, polarity and devices"]
status = 2

[device_not_drawn]
json_devices = ["MA", "MB", "MC"]
expect = ["device MC is not in the layout"]
status = 2

[no_implant]
implant = "none"
expect = ["device MA holds no gate"]
status = 2

# Signed-off cells, each built afresh and given one defect by mutate() in tests/test_check.py:
#
#   cell          the built cell
#   mutation      bare_side: the contacts of one side of a ring (side, implant of the ring, and
#                 instance for a tile of an array, whose cell is copied first)
#                 move: every instance of device shifted up by dy, with the li1 that touches it
#                 drop_outer_ring: the tap that no n-well covers
#                 cut_wall: a cut of width through the wall that two tiles (between) share
#                 drop_well_fill: the n-well that covers the cell's centre
#                 short: li1 from the gate pad of dummy to the nearest gate pad of member, or
#                 with to = "diffusion" between the facing source and drain strips of the two

# kind 1, a ring side with no tap contacts

[cascode_p_ring_bottom_bare]
cell = "wp_cascode_p"
mutation = "bare_side"
side = "bottom"
implant = "n"
expect = ["group source: the bottom side of its n+ tap ring in n-well has no tap contacts",
          "group cascode: the bottom side of its n+ tap ring in n-well has no tap contacts"]
status = 1

[array_tile_ring_bottom_bare]
cell = "wp_array_2x2"
mutation = "bare_side"
instance = "X0"
side = "bottom"
implant = "p"
expect = ["group X0/pair: the bottom side of its p+ tap ring has no tap contacts"]
status = 1

# kind 2, a dummy off its row

[wilson_dummy_down]
cell = "wp_wilson_n"
mutation = "move"
device = "DML"
dy = -880
expect = ["group mirror: row 1: left dummy is off its row (its diffusion -0.88 um"]
status = 1

[cascode_p_dummy_down]
cell = "wp_cascode_p"
mutation = "move"
device = "DCR"
dy = -770
expect = ["group cascode: row 1: right dummy is off its row (its diffusion -0.77 um"]
status = 1

[wilson_dummy_under_grid]
cell = "wp_wilson_n"
mutation = "move"
device = "DML"
dy = -4
expect = []
status = 0

# kind 3, a floating well without its p+ ring

[pair_p_outer_ring_dropped]
cell = "wp_pair_p"
mutation = "drop_outer_ring"
expect = ["group pair: floating n-well on S: no closed p+ tap ring encloses the well"]
status = 1

# kind 4, a cut through a wall that two tiles share

[array_shared_wall_cut]
cell = "wp_array_2x2"
mutation = "cut_wall"
between = ["X0", "X1"]
width = 1000
expect = ["group X0/pair: the p+ tap ring around the group is not closed on its own",
          "group X1/pair: the p+ tap ring around the group is not closed on its own"]
status = 1

# kind 5, gates outside the well that the ring taps

[pair_p_well_fill_dropped]
cell = "wp_pair_p"
mutation = "drop_well_fill"
expect = ["group pair: gates lie outside the n-well that its ring taps"]
status = 1

[cascode_p_well_fill_dropped]
cell = "wp_cascode_p"
mutation = "drop_well_fill"
expect = ["group source: gates lie outside the n-well that its ring taps",
          "group cascode: gates lie outside the n-well that its ring taps"]
status = 1

# kind 6, a dummy gate shorted to a member's gate

[pair_n_dummy_to_gate]
cell = "wp_pair_n"
mutation = "short"
dummy = "DL"
member = "MA"
expect = ["group pair: MA has its gate on the ring net GA,VSS"]
status = 1

[wilson_dummy_to_gate]
cell = "wp_wilson_n"
mutation = "short"
dummy = "DML"
member = "M2"
expect = ["group mirror: M1 has its gate on the ring net VSS",
          "group mirror: M2 has its gate on the ring net VSS",
          "group mirror: M2 has source and drain on the ring net VSS"]
status = 1

[cascode_p_dummy_to_gate]
cell = "wp_cascode_p"
mutation = "short"
dummy = "DBL"
member = "MB"
expect = ["group source: MB has its gate on the ring net VB,VDD"]
status = 1

# A member's source alone on the ring net is what wp_mirror_n and wp_pair_p are drawn with, so the
# check can't tell this short from a design and leaves it to LVS.

[pair_n_dummy_to_source_left_to_lvs]
cell = "wp_pair_n"
mutation = "short"
to = "diffusion"
dummy = "DL"
member = "MA"
expect = []
status = 0
