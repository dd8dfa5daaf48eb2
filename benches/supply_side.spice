* ======================================================================================================
* supply_side.spice    bandgap and closed switch for the regulator benches
* ======================================================================================================

* Top-level lines, so that the benches probe vrefm, vrefl and nbias by their own names. The deck
* provides vsto, and SWON is tied to storage, so the switch stays closed.
Xbg    vsto   0      vrefm  vrefl  vrefr  nbias  bgok   ampout ampout bandgap
Xsw    vsto   0      vsto   vsw    power_switch

* monitor and power_good inputs on their references
XMrm   rm_d   vrefm  rm_s   rm_s   sg13_hv_pmos w=4u  l=8u
XMrl   rl_d   vrefl  rl_s   rl_s   sg13_hv_pmos w=4u  l=2u
Rrm    rm_s   0      10Meg
Rrl    rl_s   0      10Meg
