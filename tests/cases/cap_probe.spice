* cap_probe : test input written for test_capacitance_hand.py
* ----------------------------------------------------------------------------
* cap_probe.spice : fixed and switched capacitors on one input
* ----------------------------------------------------------------------------

.subckt cap_probe A VGND VNB VPB VPWR Q
ca A VGND 2f
cq Q VGND 1f
.ends cap_probe

.subckt cap_probe_double A VGND VNB VPB VPWR Q
ca A VGND 4f
cq Q VGND 1f
.ends cap_probe_double

.subckt cap_probe_switched A B VGND VNB VPB VPWR Q
.model switch sw vt=0.9 vh=0.1 ron=1 roff=1e12
ca A VGND 2f
sb A extra B VGND switch
cb extra VGND 2f
cq Q VGND 1f
.ends cap_probe_switched
