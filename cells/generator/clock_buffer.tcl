foreach {direction net} {inout vdd inout vss in in out out} {
    port $direction $net
}

# four inverters tapering by about three to the tile clock load
why {smallest stage, driven by the ring's tap}
fet m1n nfet_01v8 0.84 0.15 stage1 in vss vss
fet m1p pfet_01v8 1.68 0.15 stage1 in vdd vdd
fet m2n nfet_01v8 2 0.15 stage2 stage1 vss vss 2
why {two 2 um devices, as one 4 um device falls in a model bin that is weak at ff}
fet m2p pfet_01v8 2 0.15 stage2 stage1 vdd vdd 1 2
fet m3n nfet_01v8 8 0.15 stage3 stage2 vss vss 4
fet m3p pfet_01v8 16 0.15 stage3 stage2 vdd vdd 8
why {sized for 20-80% edges under 100 ps into 0.5 pF}
fet m4n nfet_01v8 16 0.15 out stage3 vss vss 8
fet m4p pfet_01v8 48 0.15 out stage3 vdd vdd 24
why {gate line across the wide output stage}
wire_load cw1 stage3 5f
