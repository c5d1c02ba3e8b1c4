* lim_loop_known: linear regulating loop with a known phase margin
* ==========================================================================
* lim_loop_known.sp  linear stand-in for lim_loop's two loop copies
* ==========================================================================

* The shunt is a transconductance behind an RC on its gate, the drive an
* integrator with a finite output resistance and a lead capacitor from the rail, so
* the loop gain has a closed form (tests/test_lim_loop.py). Node and element
* names are those that the control section of benches/lim_loop.sp alters
* and reads.

.param inorton=260u crail=5p
.param rlaw = 264k  ilaw = 21u  alaw = 0.235
.csparam rlaw = {rlaw}
.csparam ilaw = {ilaw}
.csparam alaw = {alaw}
.param gshunt=1m gdrive=10n rdrive=100G cdrive=10p clead=10p cgate=1p rctl=1 cctl=1f
.param vlimit=1.65

vlimit  limit   0       {vlimit}

* voltage-injection copy
inortv   0       railv   {inorton}
rnortv   railv   0       10k
crailv   railv   0       {crail}
vlimv    railv   vddv    0
gshuntv  vddv    0       ctlv   0     {gshunt}
cgatev   gatesv  0       {cgate}
rctlv    gatesv  ctlv    {rctl}
cctlv    ctlv    0       {cctl}
gdrivev  0       gatedv  vddv   limit {gdrive}
rdrivev  gatedv  0       {rdrive}
cdrivev  gatedv  0       {cdrive}
cleadv   vddv    gatedv  {clead}
vinj     gatedv  gatesv  dc 0 ac 1

* current-injection copy
inorti   0       raili   {inorton}
rnorti   raili   0       10k
craili   raili   0       {crail}
vlimi    raili   vddi    0
gshunti  vddi    0       ctli   0     {gshunt}
cgatei   gatesi  0       {cgate}
rctli    gatesi  ctli    {rctl}
cctli    ctli    0       {cctl}
gdrivei  0       gatedi  vddi   limit {gdrive}
rdrivei  gatedi  0       {rdrive}
cdrivei  gatedi  0       {cdrive}
cleadi   vddi    gatedi  {clead}
vprobe   gatedi  gatesi  dc 0
iinj     0       gatesi  dc 0 ac 1
