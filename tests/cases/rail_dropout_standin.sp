* rail_dropout_standin: ideal sources in place of the whole chain of rail_dropout
* ==========================================================================
* rail_dropout_standin.sp  stand-in for the front end of rail_dropout.sp
* ==========================================================================

* tests/test_rail_dropout.py puts this in place of the bench's front end. The
* rail is 1.5 V with the carrier on and half that with it off, and steps up
* by bump1 and bump2 for 0.5 us, delay1 and delay2 after the carrier has
* returned, timed by the bench's own clock (dclock, 1 V per microsecond).
* A spike of vpre lies 1 us after pg rises, before the drop. pg follows the
* rail from tpgon, except for a fall of dglitch from tglitch. Node names are
* those that the bench's control section reads.

.param vbase=1.5 bump1=0.2 delay1=1 bump2=0 delay2=2 vpre=0.45
.param tpgon=2u tglitch=100u dglitch=0
.param tret_us = {2*tedge*1e6 + toff*1e6}

brail  vrail 0 v = {vbase}*(0.5 + 0.5*v(env))
+ + {bump1}*((v(dclock) - {tret_us}) > {delay1} && (v(dclock) - {tret_us}) < {delay1} + 0.5)
+ + {bump2}*((v(dclock) - {tret_us}) > {delay2} && (v(dclock) - {tret_us}) < {delay2} + 0.5)
+ + {vpre}*(time > {tpgon} + 1u && time < {tpgon} + 1.1u)
bpg    pg    0 v = (time > {tpgon} && !(time > {tglitch} && time < {tglitch} + {dglitch})) ? v(vrail) : 0
vsw    vsw   0 0
rmp    mp    0 50
rmn    mn    0 50

.subckt limiter_stub tie
vgate  gate  0 0.6
rtie   tie   0 1k
.ends limiter_stub

.subckt chain_stub vrail
vvref  vref   0 0.48
vtap   t_lim  0 0.5
vok    ref_ok 0 1.5
xlimiter tie limiter_stub
.ends chain_stub

xdut   vrail chain_stub
