# Damaged copies of the built cells and the verdict each layout check owes them
#
# name      the case, and the name of its GDS
# source    the built cell it is made from
# damage    the function of make_cases.py that damages it
# check     rings (python -m hingecells.layout.rings) or heads (python -m hingecells.layout.heads)
# net       the net given to the ring check; the head check takes none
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
