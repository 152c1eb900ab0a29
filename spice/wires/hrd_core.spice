* estimated wiring of hrd_core's port nets, dropped once the core is extracted
* about 0.1 fF/um of metal 2 over field, lengths from the planned floorplan

.subckt wires_hrd_core vss inp inn ibgm lo0 lo1 lo2 lob0 lob1 lob2 sump sumn
* input gates of 34 units spread over the array
cinp inp vss 40f
cinn inn vss 40f
cibgm ibgm vss 30f

* lo lines run along all four switches of a quad
clo0 lo0 vss 20f
clo1 lo1 vss 20f
clo2 lo2 vss 20f
clob0 lob0 vss 20f
clob1 lob1 vss 20f
clob2 lob2 vss 20f

* summing nodes collect all three quads
csump sump vss 40f
csumn sumn vss 40f
.ends wires_hrd_core
