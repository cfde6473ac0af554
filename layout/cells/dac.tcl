# DAC register (static master-slave, loaded as phi2 ends) and the plate switches of Cin1 and Cd2, on DVDD

source [file join layout stack.tcl]

foreach {name generator parameters} {
    dac_n      mos_array {type nmos w 1.0 l 0.45 pattern AABBCCEEFF}
    dac_p      mos_array {type pmos w 2.0 l 0.45 pattern AABBCCEEFF}
    dac_master switch    {type tgate w 1.0 l 0.45 fingers 2}
    dac_hold   switch    {type tgate w 1.0 l 0.45 fingers 2}
    dac_slave  switch    {type tgate w 1.0 l 0.45 fingers 2}
    dac_keep   switch    {type tgate w 1.0 l 0.45 fingers 2}
    dac_refn   mos_array {type nmos w 2.0 l 0.45 pattern AABB}
    dac_refp   mos_array {type pmos w 2.0 l 0.45 pattern AABB}
    dac_in1p   switch    {type tgate w 2.0 l 0.45 fingers 2}
    dac_in1n   switch    {type tgate w 2.0 l 0.45 fingers 2}
    dac_d2p    switch    {type tgate w 2.0 l 0.45 fingers 2}
    dac_d2n    switch    {type tgate w 2.0 l 0.45 fingers 2}
    dac_vcmp   switch    {type tgate w 1.0 l 0.45 fingers 2}
    dac_vcmn   switch    {type tgate w 1.0 l 0.45 fingers 2}
} {
    kohma::build $name $generator $parameters
}

set entries {
    {dac_master {A M B Q G P2 GB P2B BN VSS BP DVDD}}
    {dac_hold {A M B MF G P2B GB P2 BN VSS BP DVDD}}
    {dac_slave {A S B MB G P2B GB P2 BN VSS BP DVDD}}
    {dac_keep {A S B SF G P2 GB P2B BN VSS BP DVDD}}
    {dac_n {DA MB GA M DB MF GB MB DC D GC S DE SF GE D DF DB GF D S VSS B VSS}}
    {dac_p {DA MB GA M DB MF GB MB DC D GC S DE SF GE D DF DB GF D S DVDD B DVDD}}
    {dac_refn {DA DP GA DB DB DN GB D S VREFN B VSS}}
    {dac_refp {DA DP GA DB DB DN GB D S VREFP B DVDD}}
    {dac_in1p {A BIN1P B DP G P2 GB P2B BN VSS BP DVDD}}
    {dac_in1n {A BIN1N B DN G P2 GB P2B BN VSS BP DVDD}}
    {dac_d2p {A BD2P B DN G P1 GB P1B BN VSS BP DVDD}}
    {dac_d2n {A BD2N B DP G P1 GB P1B BN VSS BP DVDD}}
    {dac_vcmp {A BD2P B VCM G P2 GB P2B BN VSS BP DVDD}}
    {dac_vcmn {A BD2N B VCM G P2 GB P2B BN VSS BP DVDD}}
}
set order {Q VSS M MF MB VREFN S SF D DB P2 P2B P1 P1B DP DN BIN1P BIN1N BD2P BD2N VCM VREFP DVDD}
stack::build dac $entries $order {DVDD VSS VREFP VREFN VCM Q P1 P1B P2 P2B BIN1P BIN1N BD2P BD2N D}
