RC load driven by one rising and one falling PWL edge
v1 in 0 pwl(0 0 100p 0 150p 0.7 500p 0.7 550p 0)
r1 in load 1k
c1 load 0 1f

.control
set num_threads=1
set rndseed=1
set filetype=ascii
tran 0.1p 900p 0 0.5p
write rc_edges.raw i(v1) v(in)
quit
.endc

.end
