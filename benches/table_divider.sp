divider latency at N = 20
* ---------------------------------------------------------------------------
* table_divider.sp: first fdiv edge after reset at N = 20
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice
.include $ROOT/spice/divider.spice

* ---- supplies ----------------------------------------------------------------
vsupply vdd     0  {vdd}
vhigh   high    0  {vdd}
vss     vss     0  0

* ---- bench drivers -------------------------------------------------------------
.subckt driver in out vdd vss rsource=1k
rsource in a {rsource}
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

* rst falls between ck edges after four ck cycles, as logic clocked by ref
* would release it
.param release = 4.6n
vrst    rst_source 0 pwl(0 {vdd} {release} {vdd} {release + 80p} 0)
xdrst   rst_source rst vdd vss driver

* ---- divider at P = 5, S = 0, clocked at 1 GHz, with its loads --------------
* The latency of the last stage is the same at N = 18 and 22 (465 ps at tt in
* a run of all three), so one ratio is enough for the table.
vck     ck_source 0 pulse(0 {vdd} 0.3n 100p 100p 400p 1n)
xdck    ck_source ck vdd vss driver rsource=100
xbuf    ck out vdd vss outbuf
cload   out vss 100f
xdiv    ck vss high vss high vss vss rst fdiv vdd vss divider
xpfd    vss fdiv vss up upb dn dnb vdd vss pfd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rst ck fdiv
tran 10p 28n 0 10p
wrdata divider.txt v(rst) v(ck) v(fdiv)
rusage all
quit
.endc
.end
