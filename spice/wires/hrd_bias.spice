* estimated wiring of hrd_bias's port nets

.subckt wires_hrd_bias vss iref ibgm ibtia sump sumn
ciref iref vss 20f
cibgm ibgm vss 20f
cibtia ibtia vss 30f
csump sump vss 30f
csumn sumn vss 30f
.ends wires_hrd_bias
