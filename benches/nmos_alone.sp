ebpass one nMOS passing a high level, slow corner
* ------------------------------------------------------------------------------
* nmos_alone.sp  Level one nMOS leaves on a pass-gate node
* ------------------------------------------------------------------------------
*
* Not a signoff bench. Run from the project root with the kit's own start-up file:
*   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
*   ngspice -b benches/nmos_alone.sp
*
* Both devices are the network device of the cells (w = 0.65 um, l = 0.13 um) at
* ss, 1.08 V and 125 C. Each carries 0.1 uA times W/L (0.5 uA), the
* constant-current threshold criterion, with gate and drain tied.

.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08

vdd vdd 0 {vdd}

* follower, gate and drain at vdd, bulk at 0, so v(pass) = vdd - Vth(Vsb)
xfollow vdd  vdd  pass 0 sg13_lv_nmos w=0.65u l=0.13u
ipass   pass 0    0.5u

* diode at zero source-bulk bias, so v(gate) = Vth0
idiode  vdd  gate 0.5u
xdiode  gate gate 0    0 sg13_lv_nmos w=0.65u l=0.13u

.control
op
print v(pass) v(gate)
.endc

.end
