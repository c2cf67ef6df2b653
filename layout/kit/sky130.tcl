# SKY130 layers and rules for the generators, in um, Magic tech sky130A.
# The kit's models take W and L in um, so a SPICE size unit is 1 um. W is a finger's width and m the finger count.
# The MIM sits on metal3 under metal4. Magic draws via3 and mimcc as the cut with 0.06 um round it, so their widths
# and spacings are the deck's with that border. Magic's capm.11 takes a via3 for unrelated metal3, so a via from
# metal3 to metal4 keeps 1.34 um from the MIM, as a lane does.
kit::define sky130 {
    tech sky130A
    unit 1.0
    grid 0.005
    fingers m
    devices {
        sky130_fd_pr__nfet_01v8 {class mos type n ports {d g s b}}
        sky130_fd_pr__pfet_01v8 {class mos type p ports {d g s b}}
        sky130_fd_pr__res_high_po {class res ports {r0 r1 b}}
        sky130_fd_pr__cap_mim_m3_1 {class cap ports {c0 c1} w {2.0 30.0} l {2.0 30.0}}
    }
    layers {
        diff.n ndiff
        diff.p pdiff
        tap.p psubdiff
        tap.n nsubdiff
        cont.diff.n ndiffc
        cont.diff.p pdiffc
        cont.tap.p psubdiffcont
        cont.tap.n nsubdiffcont
        poly poly
        cont.poly polycont
        well.n nwell
        li locali
        cont.li viali
        m1 metal1
        m2 metal2
        via1 via1
        mim mimcap
        mim.cont mimcc
        mim.bottom metal3
        mim.top metal4
        mim.via via3
    }
    stacks {
        contact {
            {metal li side 0 end 0.085}
            {cut cont.li metal m1 side 0.03 end 0.06}
        }
    }
    rules {
        diff.width 0.15
        diff.space 0.27
        diff.tap.space 0.27
        poly.width 0.15
        poly.space 0.21
        poly.endcap 0.13
        poly.diff.space 0.075
        diff.gate.ext 0.25
        cont.width 0.17
        cont.gate.space 0.055
        diff.cont.enc 0.04
        diff.cont.enc.end 0.06
        tap.cont.enc 0.12
        poly.cont.enc 0.05
        poly.cont.enc.end 0.08
        polycont.diff.space 0.19
        polycont.tap.space 0.235
        li.width 0.17
        li.space 0.17
        m1.width 0.14
        m1.space 0.14
        m1.area 0.083
        via1.width 0.26
        via1.m1.enc 0
        via1.m1.enc.end 0.03
        via1.m2.enc 0
        via1.m2.enc.end 0.03
        m2.width 0.14
        m2.space 0.14
        m2.area 0.0676
        well.width 0.84
        well.diff.p.enc 0.18
        well.tap.n.enc 0.18
        well.diff.n.space 0.34
        well.tap.p.space 0.13
        mim.width 1.0
        mim.space 0.84
        mim.bottom.enc 0.14
        mim.plate.space 1.2
        mim.bottom.space 1.34
        mim.top.space 0
        mim.cont.enc 0.08
        mim.cont.width 0.32
        mim.cont.via.space 0.08
        mim.via.width 0.32
        mim.via.bottom.enc 0.03
        mim.via.top.enc 0.005
        mim.via.space 1.34
        mim.bottom.width 0.3
        mim.bottom.metal.space 0.4
        mim.top.width 0.3
        mim.top.metal.space 0.4
    }
}
