# guard rings around the primitives' devices
#   klayout -b -r rules/primitives.drc -rd input=CELL.gds -rd cell=CELL -rd report=CELL.lyrdb

source($input, $cell)
report("guard rings", $report)

activ = input(1, 0)
poly = input(5, 0)
cont = input(6, 0)
metal1 = input(8, 0)
psd = input(14, 0)
nwell = input(31, 0)
mim = input(36, 0)
polyres = input(128, 0)

# taps and the closed rings they form
ptap = activ.and(psd).not(nwell)
ntap = activ.not(psd).and(nwell)
ptap_ring = ptap.with_holes(1, nil)
ntap_ring = ntap.with_holes(1, nil)
rings = ptap_ring.join(ntap_ring)

# devices
gate = poly.and(activ)
nmos_gate = gate.not(nwell)
pmos_gate = gate.and(nwell)

# every device inside a ring of its tap type
nmos_gate.not_inside(ptap_ring.holes).output("GR.a", "guard ring missing: NMOS gate outside a closed ptap ring")
pmos_gate.not_inside(ntap_ring.holes).output("GR.b", "guard ring missing: PMOS gate outside a closed ntap ring")
polyres.not_inside(ptap_ring.holes).output("GR.c", "guard ring missing: rppd body outside a closed ptap ring")
mim.not_inside(ptap_ring.holes).output("GR.d", "guard ring missing: MIM outside a closed ptap ring")

# a ring is contacted along its whole length and strapped in Metal1
reach = rings.and(cont).sized(1.0.um, square_limit)
rings.not(reach).output("GR.e", "ring not contacted: ring Activ more than 1.0 um from a contact")
rings.not(metal1).output("GR.f", "ring not strapped: ring Activ not covered by Metal1")
