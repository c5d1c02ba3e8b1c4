* ==========================================================================
* light.inc  photocurrent of each 7 x 7 um photocell
* ==========================================================================

* 0.3 A/W over 49 um2, 14.7 pA per W/m2
.param iph = {14.7p*irr}

* --------------------------------------------------------------------------
* NMOS-gate cells, from the stage input into the bias node
* --------------------------------------------------------------------------
iphn1  0     nb1  {iph}
iphn2  v1    nb2  {iph}
iphn3  v2    nb3  {iph}
iphn4  v3    nb4  {iph}

* --------------------------------------------------------------------------
* PMOS-gate cells, from the bias node into the stage output
* --------------------------------------------------------------------------
iphp1  pb1   v1   {iph}
iphp2  pb2   v2   {iph}
iphp3  pb3   v3   {iph}
iphp4  pb4   vrail {iph}
