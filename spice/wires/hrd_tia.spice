* estimated wiring of hrd_tia's port nets

.subckt wires_hrd_tia vss sump sumn outp outn vcm ibtia
csump sump vss 30f
csumn sumn vss 30f
coutp outp vss 40f
coutn outn vss 40f
cvcm vcm vss 20f
cibtia ibtia vss 20f
.ends wires_hrd_tia
