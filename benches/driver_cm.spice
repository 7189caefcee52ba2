* DRIVING STAGE'S COMMON MODE
* The stage ahead of the filter holds its output common mode at the vcm pin through a loop of one pole at
* drive_cm_bw, cm_offset away from it. Its reference input loads the pin with drive_cm_load. The probe
* between the pin and that input opens the servo's loop for cmloop (Tian's double injection).
.param cm_offset=0
.param drive_cm_bw=100meg
.param drive_cm_load=0.5p
.param vinjs=0 iinjs=0
cdrvload vcm 0 {drive_cm_load}
vprobes drvsense vcm dc 0 ac {vinjs}
iprobes 0 drvsense dc 0 ac {iinjs}
edrvsense drvset 0 drvsense 0 1
vcmoffset drvoff drvset dc {cm_offset}
rdrvpole drvoff drvpole 1k
cdrvpole drvpole 0 {1/(6.2831853*1e3*drive_cm_bw)}
edrv drv 0 drvpole 0 1
