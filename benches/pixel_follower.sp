pixel as a source follower: gain from fd to line_s at 1 khz, row selected, 20 ua tail
.include array.spice

vdda vdda 0 {vdd}
vfd fd_src 0 dc 1.6 ac 1
rfd fd_src fd 1k
vrs rs_src 0 {vdd}
rrs rs_src rs 1k
rtx 0 tx 1k
rrst 0 rst 1k

xdut fd fd vdda rs tx rst vdda line_s 0 pixel
xfd fd 0 floating_diffusion

* tail mirror of the cg_amp's 1x branch, 4:1 from a 5 ua reference
ibias vdda bias 5u
xmref bias bias 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xmtail line_s bias 0 0 sg13_hv_nmos w=8u l=2u ng=4 m=1
xline line_s line_s_far 0 column_line

.control
save v(line_s) v(fd)
op
print v(line_s)
ac dec 10 100 10meg
meas ac gain find vm(line_s) at=1k
.endc
.end
