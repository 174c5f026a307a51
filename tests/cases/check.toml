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
#                 tie can pass over it)
#   well          an n-well over the devices and the innermost ring
#   wrap          the cell is instanced in a new top cell under this name ("" for no name)
#   sizes         per device name: w, l, gap (gate edge to gate edge towards the row middle),
#                 ring (the ring a dummy is tied to, 1 for the innermost) and net (a dummy tied to
#                 no ring, labelled with this net)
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
expect = ["row 1: left dummy is not on the ring net B (gate on VSS",
          "row 1: right dummy is not on the ring net B (gate on VSS"]
status = 1

# p-channel group in an n-well floated on its source

[p_well]
polarity = "p"
well = true
rings = [{ implant = "n", net = "S" }, { implant = "p", net = "VSS" }]
expect = []
status = 0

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
