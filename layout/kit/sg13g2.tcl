# SG13G2 layers and rules for the generators, in um, Magic tech ihp-sg13g2.
# The kit's models take W and L in metres, so a SPICE size unit is 1e6 um. W is a device's total width and ng the
# finger count. The grid is the 5 nm of the kit's KLayout offgrid rules.
# Each rule is the value in the Magic DRC section of the kit's tech file, with the rule's name in the kit's KLayout
# deck beside it. Magic draws a via1 as the deck's 0.19 um cut with the 5 nm of M2.c round it, so its width is 0.2 um
# and each via1 enclosure is the deck's less 5 nm. There is no local interconnect, so a contact lands on Metal1.
# The MIM sits on Metal5 under TopMetal1. Magic draws a mimcc as the Vmim cuts with MIM.d round them, and a via5 as a
# TopVia1 with TV1.c round it. A bottom plate is wider than 10 um, so M5.f sets the space beside it.
kit::define sg13g2 {
    tech ihp-sg13g2
    unit 1e6
    grid 0.005
    fingers ng
    devices {
        sg13_lv_nmos {class mos type n ports {d g s b}}
        sg13_lv_pmos {class mos type p ports {d g s b}}
        rppd {class res ports {1 2 bn}}
        cap_cmim {class cap ports {plus minus} w {2.0 30.0} l {2.0 30.0}}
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
        m1 metal1
        m2 metal2
        via1 via1
        mim mimcap
        mim.cont mimcc
        mim.bottom metal5
        mim.top metal6
        mim.via via5
    }
    stacks {
        contact {
            {metal m1 side 0 end 0.05}
        }
    }
    rules {
        diff.width {0.15 Act.a}
        diff.space {0.21 Act.b}
        diff.tap.space {0.33 pSD.j+pSD.c1}
        poly.width {0.13 Gat.a}
        poly.space {0.18 Gat.b}
        poly.endcap {0.18 Gat.c}
        poly.diff.space {0.07 Gat.d}
        diff.gate.ext {0.23 Act.c}
        cont.width {0.16 Cnt.a}
        cont.gate.space {0.11 Cnt.f}
        diff.cont.enc {0.07 Cnt.c}
        diff.cont.enc.end {0.07 Cnt.c}
        tap.cont.enc {0.07 Cnt.c}
        poly.cont.enc {0.07 Cnt.d}
        poly.cont.enc.end {0.07 Cnt.d}
        polycont.diff.space {0.14 Cnt.e}
        polycont.tap.space {0.14 Cnt.e}
        m1.width {0.16 M1.a}
        m1.space {0.18 M1.b}
        m1.area {0.09 M1.d}
        via1.width {0.2 V1.a}
        via1.m1.enc {0.005 V1.c}
        via1.m1.enc.end {0.045 V1.c1}
        via1.m2.enc {0 M2.c}
        via1.m2.enc.end {0.045 M2.c1}
        m2.width {0.2 M2.a}
        m2.space {0.21 M2.b}
        m2.area {0.144 M2.d}
        well.width {0.62 NW.a}
        well.diff.p.enc {0.31 NW.c}
        well.tap.n.enc {0.24 NW.e}
        well.diff.n.space {0.31 NW.d}
        well.tap.p.space {0.24 NW.f}
        mim.width {1.14 MIM.a}
        mim.space {0.6 MIM.b}
        mim.bottom.enc {0.6 MIM.c}
        mim.plate.space {0.6 M5.f}
        mim.bottom.space {1.2 MIM.c+M5.f}
        mim.top.space {0.6 MIM.e}
        mim.cont.enc {0 MIM.d}
        mim.cont.width {1.14 TV1.a+MIM.d}
        mim.cont.via.space {1.12 MIM.c+MIM.d+M5.b}
        mim.via.width {0.62 TV1.a+TV1.c}
        mim.via.bottom.enc {0 TV1.c}
        mim.via.top.enc {0.32 TV1.d}
        mim.via.space {0.6 MIM.e}
        mim.bottom.width {0.2 M5.a}
        mim.bottom.metal.space {0.6 M5.f}
        mim.top.width {1.64 TM1.a}
        mim.top.metal.space {1.64 TM1.b}
    }
}
