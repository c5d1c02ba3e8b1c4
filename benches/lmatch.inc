* ==========================================================================
* lmatch.inc  off-chip L-match, inductor Q of 30
* ==========================================================================

* --------------------------------------------------------------------------
* Values found at -15 dBm, tt, 1 W/m2, on the extracted core
* --------------------------------------------------------------------------
.param lmatch  = 187.0n
.param qind    = 30
.param cshunt  = 56f
.param rind    = {6.283185307*frf*lmatch/qind}

* --------------------------------------------------------------------------
* Series inductor split over both legs, shunt C at the pins
* --------------------------------------------------------------------------
lmp    mp  lxp  {lmatch/2}
rlp    lxp rfp  {rind/2}
lmn    mn  lxn  {lmatch/2}
rln    lxn rfn  {rind/2}
cmatch rfp rfn  {cshunt}
