# Damaged copies of the built cells and the verdict each layout check owes them
#
# name      the case, and the name of its GDS
# source    the built cell it is made from
# damage    the function of make_cases.py that damages it
# check     rings (python -m hingecells.layout.rings), heads (python -m hingecells.layout.heads)
#           or layout (python -m hingecells.check)
# net       the net given to the ring check; the others take none
# dummies   true to run the layout check with --dummies
# flatten   false to damage the cell with its subcells kept, which most cases flatten first
# verdict   fail or pass
# message   a fragment of the check's message
# miss      present only for a case the check still misses, with the reason

# Rings drawn in the top cell

[[case]]
name = "ring_one_gap"
source = "guard_ring"
damage = "one_gap"
check = "rings"
net = "ring"
verdict = "fail"
message = "not closed rings"

[[case]]
name = "ring_without_contacts"
source = "guard_ring"
damage = "no_contacts"
check = "rings"
net = "ring"
verdict = "fail"
message = "reaches no met1"

[[case]]
name = "ring_wrong_label"
source = "guard_ring"
damage = "unchanged"
check = "rings"
net = "vss"
verdict = "fail"
message = "labelled 'ring', not 'vss'"

[[case]]
name = "ring_without_label"
source = "guard_ring_n"
damage = "no_label"
check = "rings"
net = "ring"
verdict = "fail"
message = "labelled 'nothing'"

[[case]]
name = "ring_corner_touch"
source = "guard_ring"
damage = "corner_touch"
check = "rings"
net = "ring"
verdict = "fail"
message = "not closed rings"

[[case]]
name = "ring_n_corner_touch"
source = "guard_ring_n"
damage = "corner_touch"
check = "rings"
net = "ring"
verdict = "fail"
message = "not closed rings"

[[case]]
name = "ring_contacts_outside"
source = "guard_ring"
damage = "contacts_outside"
check = "rings"
net = "ring"
verdict = "fail"
message = "reaches no met1"

[[case]]
name = "string_ring_contacts_outside"
source = "res_string"
damage = "contacts_outside"
check = "rings"
net = "sub"
verdict = "fail"
message = "reaches no met1"

# Rings joined to another net or placed in a block

[[case]]
name = "ring_shorted_in_subcell"
source = "guard_ring"
damage = "short_on_met1"
check = "rings"
net = "ring"
verdict = "fail"
message = "shorted to vss"

[[case]]
name = "string_ring_shorted_in_subcell"
source = "res_string"
damage = "short_on_met1"
check = "rings"
net = "sub"
verdict = "fail"
message = "shorted to vss"

[[case]]
name = "ring_shorted_on_li1"
source = "guard_ring_n"
damage = "short_on_li1"
check = "rings"
net = "ring"
verdict = "fail"
message = "shorted to vss"

[[case]]
name = "ring_shorted_on_met2"
source = "guard_ring"
damage = "short_on_met2"
check = "rings"
net = "ring"
verdict = "fail"
message = "shorted to vss"

[[case]]
name = "ring_cell_without_contacts"
source = "guard_ring_n"
damage = "no_contacts_as_subcell"
check = "rings"
net = "ring"
verdict = "fail"
message = "reaches no met1"

[[case]]
name = "ring_cell"
source = "guard_ring"
damage = "as_subcell"
check = "rings"
net = "ring"
verdict = "pass"
message = "on net ring, joined to met1"

[[case]]
name = "string_cell_ring"
source = "res_string"
damage = "as_subcell"
check = "rings"
net = "sub"
verdict = "pass"
message = "on net sub, joined to met1"

# Resistor heads

[[case]]
name = "head_without_contacts"
source = "res_string"
damage = "head_without_contacts"
check = "heads"
verdict = "fail"
message = "has no contact"

[[case]]
name = "head_with_one_contact"
source = "res_string"
damage = "head_with_one_contact"
check = "heads"
verdict = "pass"
message = "resistors hold contacts"

[[case]]
name = "head_contacts_touch_body"
source = "res_string"
damage = "head_contacts_touch_body"
check = "heads"
verdict = "fail"
message = "has no contact"

[[case]]
name = "head_one_contact_in_body"
source = "res_string"
damage = "head_one_contact_in_body"
check = "heads"
verdict = "pass"
message = "resistors hold contacts"

[[case]]
name = "string_cell_heads"
source = "res_string"
damage = "as_subcell"
check = "heads"
verdict = "pass"
message = "resistors hold contacts"

# The guard ring and dummy check (python -m hingecells.check), dummies = true adds --dummies

[[case]]
name = "unit_ring_one_gap"
source = "triode_unit"
damage = "one_gap"
check = "layout"
verdict = "fail"
message = "is not inside a closed p+ ring"

[[case]]
name = "unit_ring_wrong_kind"
source = "triode_unit"
damage = "wrong_kind"
check = "layout"
verdict = "fail"
message = "nfet gate at"

[[case]]
name = "unit_p_ring_wrong_kind"
source = "triode_unit_p"
damage = "wrong_kind"
check = "layout"
verdict = "fail"
message = "pfet gate at"

[[case]]
name = "unit_p_ring_mixed_kind"
source = "triode_unit_p"
damage = "mixed_kind"
check = "layout"
verdict = "fail"
message = "neither p+ in the substrate nor n+ in an n-well"

[[case]]
name = "unit_ring_mixed_kind"
source = "triode_unit"
damage = "mixed_kind"
check = "layout"
verdict = "fail"
message = "neither p+ in the substrate nor n+ in an n-well"

[[case]]
name = "unit_ring_without_pin"
source = "triode_unit"
damage = "no_ring_label"
check = "layout"
verdict = "fail"
message = "tied to no pin"

[[case]]
name = "unit_gate_floating"
source = "triode_unit"
damage = "no_gate_label"
check = "layout"
verdict = "fail"
message = "has a floating gate"

[[case]]
name = "tile_first_ring_open"
source = "triode_tile"
damage = "first_ring_open"
check = "layout"
verdict = "fail"
message = "is not inside a closed p+ ring"

[[case]]
name = "tile_last_ring_open"
source = "triode_tile"
damage = "last_ring_open"
check = "layout"
verdict = "fail"
message = "is not inside a closed p+ ring"

[[case]]
name = "array_whole"
source = "unit_array"
damage = "unchanged"
check = "layout"
dummies = true
verdict = "pass"
message = "every active gate flanked by dummies"

[[case]]
name = "array_without_dummies_above"
source = "unit_array"
damage = "no_dummies_above"
check = "layout"
dummies = true
verdict = "fail"
message = "no dummy above"

[[case]]
name = "array_without_dummies_below"
source = "unit_array"
damage = "no_dummies_below"
check = "layout"
dummies = true
verdict = "fail"
message = "no dummy below"

[[case]]
name = "array_without_dummies_left"
source = "unit_array"
damage = "no_dummies_left"
check = "layout"
dummies = true
verdict = "fail"
message = "no dummy left"

[[case]]
name = "array_without_dummies_right"
source = "unit_array"
damage = "no_dummies_right"
check = "layout"
dummies = true
verdict = "fail"
message = "no dummy right"

[[case]]
name = "tile_asked_for_dummies"
source = "triode_tile_bare"
damage = "unchanged"
check = "layout"
dummies = true
verdict = "fail"
message = "no dummy"

[[case]]
name = "tile_gate_reaches_only_its_unit_label"
source = "triode_tile_bare"
damage = "no_top_label_g0"
flatten = false
check = "layout"
verdict = "fail"
message = "has a floating gate"

[[case]]
name = "pair_whole"
source = "matched_pair"
damage = "unchanged"
check = "layout"
dummies = true
verdict = "pass"
message = "every active gate flanked by dummies"

[[case]]
name = "pair_n_without_dummies_left"
source = "matched_pair_n"
damage = "no_dummies_left"
check = "layout"
dummies = true
verdict = "fail"
message = "no dummy left"

[[case]]
name = "unit_f3_drain_floating"
source = "triode_unit_f3"
damage = "no_drain_label"
check = "layout"
verdict = "fail"
message = "is floating"
