RC step written by wrdata
* Regenerate rc_step.txt with: ngspice -b rc_step.cir
v_in in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 8n 0 20p
wrdata rc_step.txt v(in) v(out)
.endc
.end
