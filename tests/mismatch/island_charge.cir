Tomlux island charge: does reading the other rows move the charge on a pixel's floating PD?

* One pixel held off (SEL and RST at VSS) for 2 ms of dark current, while COL
* swings from its parked level to a read level and back 62 times, as when the
* other 31 rows are read for two frames. At the end the pixel is put in a read
* state (SEL high, COL at 0.6 V) so that PD is a function of the island's
* charge alone, and its level is compared with and without the swings. Physics
* conserves the island's charge (no conducting path reaches PD but the dark
* current and M4, held off), so any difference is the simulator's. Each pair
* runs at three tolerance settings; the figures are in electrons on the island.

.param vpark={vdd} vread=0.6
xp pd col sel rst vcn 0 pixel
xd pd 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark pd 0 0.5p
vvcn vcn 0 0.93
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)
vsel sel 0 pwl(0 0 1990u 0 1990.02u {vdd})
vc1 col c1 pwl(0 {vread} 3u {vread} 3.02u {vpark} 1990u {vpark} 1990.02u {vread})
* the swings, switched on and off by the level of vgain
vpulse pls 0 pulse(0 {vread-vpark} 20u 20n 20n 5u 31.25u 62)
vgain gain 0 0
bswing c1 0 v=v(gain)*v(pls)
.ic v(pd)=0.6

.control
* reference: reltol 1e-6 with current and charge tolerances far below the dark current
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
alter vgain dc=0
tran 100n 1995u 0 1u uic
meas tran ref_still find v(pd) at=1994u
alter idark dc=0.6p
tran 100n 1995u 0 1u uic
meas tran ref_more find v(pd) at=1994u
alter idark dc=0.5p
alter vgain dc=1
tran 100n 1995u 0 1u uic
meas tran ref_swing find v(pd) at=1994u
* reltol 1e-4 with tight current and charge tolerances
option reltol=1e-4
alter vgain dc=0
tran 100n 1995u 0 1u uic
meas tran tight_still find v(pd) at=1994u
alter vgain dc=1
tran 100n 1995u 0 1u uic
meas tran tight_swing find v(pd) at=1994u
* reltol 1e-4 with the default current and charge tolerances
option abstol=1e-12 chgtol=1e-14
alter vgain dc=0
tran 100n 1995u 0 1u uic
meas tran loose_still find v(pd) at=1994u
alter vgain dc=1
tran 100n 1995u 0 1u uic
meas tran loose_swing find v(pd) at=1994u
* volts on PD per electron, from 0.1 pA more dark current over 1992 us
let per_e = (tran2.ref_more - tran1.ref_still)/(0.1e-12*1992e-6/1.602177e-19)
let swing_ref_e = (tran3.ref_swing - tran1.ref_still)/per_e
let swing_tight_e = (tran5.tight_swing - tran4.tight_still)/per_e
let swing_loose_e = (tran7.loose_swing - tran6.loose_still)/per_e
let error_tight_still_e = (tran4.tight_still - tran1.ref_still)/per_e
let error_tight_swing_e = (tran5.tight_swing - tran3.ref_swing)/per_e
let error_loose_still_e = (tran6.loose_still - tran1.ref_still)/per_e
let error_loose_swing_e = (tran7.loose_swing - tran3.ref_swing)/per_e
let pd_uv_per_e = 1e6*per_e
echo "pd_uv_per_e = $&pd_uv_per_e"
echo "swing_ref_e = $&swing_ref_e"
echo "swing_tight_e = $&swing_tight_e"
echo "swing_loose_e = $&swing_loose_e"
echo "error_tight_still_e = $&error_tight_still_e"
echo "error_tight_swing_e = $&error_tight_swing_e"
echo "error_loose_still_e = $&error_loose_still_e"
echo "error_loose_swing_e = $&error_loose_swing_e"
.endc
.end
