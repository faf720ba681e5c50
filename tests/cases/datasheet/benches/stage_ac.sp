stage_ac: a deck that holds amp through stage

.include spice/stage.spice
Xdut vdd 0 in out stage gain=2
+ w=1
.end
