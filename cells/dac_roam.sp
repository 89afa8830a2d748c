* dac_roam: 6-bit threshold DAC, outp - outn = (code - 31.5) * 10 mV, output CM held at vcmo.
.subckt dac_roam code5 code4 code3 code2 code1 code0 zero vdd vss bias vcmo outp outn

* loads: R_C to the common node, then R_L = 5 segments a side
XRc1 vdd top vss rppd w=2u l=4.41u b=0   ; R_C 0.6 kohm: 38 mV of the 50..165 mV below the loads' 157.5 mV; the sink adds the rest
XRp1 top rp1 vss rppd w=4u l=15.96u b=0  ; 1.05 kohm, 1.00 with R_S across; 63 um2: 0.22 % sigma; w 4: heads 1.5 % (-950 ppm/K), R_L tracks R_R (tbias)
XRp2 rp1 rp2 vss rppd w=4u l=15.96u b=0
XRp3 rp2 rp3 vss rppd w=4u l=15.96u b=0
XRp4 rp3 rp4 vss rppd w=4u l=15.96u b=0
XRp5 rp4 outp vss rppd w=4u l=15.96u b=0
XRn1 top rn1 vss rppd w=4u l=15.96u b=0
XRn2 rn1 rn2 vss rppd w=4u l=15.96u b=0
XRn3 rn2 rn3 vss rppd w=4u l=15.96u b=0
XRn4 rn3 rn4 vss rppd w=4u l=15.96u b=0
XRn5 rn4 outn vss rppd w=4u l=15.96u b=0

* CM loop: R_S averages the outputs, one pair compares with vcmo, o drives the sink
XRsp outp sense vss rppd w=0.5u l=194.3u b=0 ; R_S 100k = 20 R_L: the true CM at any code (a pair on each output saturates at full scale)
XRsn outn sense vss rppd w=0.5u l=194.3u b=0
XMt1 s1 bias vss vss sg13_lv_nmos w=1u l=16u m=8          ; tail, 8 units: 8 uA
XMi1 a sense s1 vss sg13_lv_nmos w=4u l=4u           ; gm/ID 18 at 4 uA; 16 um2: offset ~1 mV sigma
XMi3 b vcmo s1 vss sg13_lv_nmos w=4u l=4u
XMpa a a vdd vdd sg13_lv_pmos w=8u l=2u              ; VSG ~0.5 leaves the pair 0.1 V; no wider (weak-inversion gate cap slows the loop)
XMpo o a vdd vdd sg13_lv_pmos w=8u l=2u
XMpb b b vdd vdd sg13_lv_pmos w=8u l=2u
XMpc c b vdd vdd sg13_lv_pmos w=8u l=2u
XMnc c c vss vss sg13_lv_nmos w=1u l=8u              ; a sink finger's density at 4 uA: o rests where the sink carries 4 uA a finger; 8 um2 for offset
XMno o c vss vss sg13_lv_nmos w=1u l=8u              ; NMOS pull-down: o reaches the sink's least VGS
XMk top o vss vss sg13_lv_nmos w=0.5u l=4u m=29  ; CM sink, 116 uA at rest (17..210 uA): at the common node it adds nothing to outp - outn
XCo o vss cap_cmim w=26u l=26u                       ; 1.0 pF: dominant pole, ~4 MHz (common node, sense node, mirrors at 16 MHz and above)

* outputs: kickback caps, zero short
XCop outp vdd cap_cmim w=11.5u l=11.5u               ; 200 fF: one slicer pin's ~1 fC -> 4 mV
XCon outn vdd cap_cmim w=11.5u l=11.5u
XMz outp zb outn vdd sg13_lv_pmos w=4u l=0.13u       ; zero: ~0.9 kohm across the outputs, against switching glitches

* zero inverter
XMzn zb zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMzp zb zero vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* steering cells: bit k = 2^k units; gn = code AND NOT zero into outn, gp = NOT code AND NOT zero
* into outp; in zero every unit goes to the common node, so R_L carries nothing (outp = outn)
* unit source w 1 l 16 at 1 uA: gm/ID 5.5, VGS 0.5 near its VDS (vdd - VGS of a switch, ~0.6), 1.9 % over the
* diode's current at tt; 16 um2: 0.54 % sigma; w 1 holds the kit's per-instance width spread (4 nm) at 0.4 %
* switches and NOR2s at minimum (static)
* bit 5 (32 units)
XMs5 t5 bias vss vss sg13_lv_nmos w=1u l=16u m=32
XMp5 outp gp5 t5 vss sg13_lv_nmos w=0.15u l=0.13u m=32
XMn5 outn gn5 t5 vss sg13_lv_nmos w=0.15u l=0.13u m=32
XMx5 top zero t5 vss sg13_lv_nmos w=0.15u l=0.13u m=32
XMi5n cb5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi5p cb5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa5n gn5 cb5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMb5n gn5 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMa5p a5 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMb5p gn5 cb5 a5 vdd sg13_lv_pmos w=0.6u l=0.13u
XMc5n gp5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMd5n gp5 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMc5p d5 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMd5p gp5 code5 d5 vdd sg13_lv_pmos w=0.6u l=0.13u
* bit 4 (16 units)
XMs4 t4 bias vss vss sg13_lv_nmos w=1u l=16u m=16
XMp4 outp gp4 t4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
XMn4 outn gn4 t4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
XMx4 top zero t4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
XMi4n cb4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi4p cb4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa4n gn4 cb4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMb4n gn4 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMa4p a4 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMb4p gn4 cb4 a4 vdd sg13_lv_pmos w=0.6u l=0.13u
XMc4n gp4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMd4n gp4 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMc4p d4 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMd4p gp4 code4 d4 vdd sg13_lv_pmos w=0.6u l=0.13u
* bit 3 (8 units)
XMs3 t3 bias vss vss sg13_lv_nmos w=1u l=16u m=8
XMp3 outp gp3 t3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
XMn3 outn gn3 t3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
XMx3 top zero t3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
XMi3n cb3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi3p cb3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa3n gn3 cb3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMb3n gn3 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMa3p a3 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMb3p gn3 cb3 a3 vdd sg13_lv_pmos w=0.6u l=0.13u
XMc3n gp3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMd3n gp3 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMc3p d3 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMd3p gp3 code3 d3 vdd sg13_lv_pmos w=0.6u l=0.13u
* bit 2 (4 units)
XMs2 t2 bias vss vss sg13_lv_nmos w=1u l=16u m=4
XMp2 outp gp2 t2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
XMn2 outn gn2 t2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
XMx2 top zero t2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
XMi2n cb2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi2p cb2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa2n gn2 cb2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMb2n gn2 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMa2p a2 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMb2p gn2 cb2 a2 vdd sg13_lv_pmos w=0.6u l=0.13u
XMc2n gp2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMd2n gp2 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMc2p d2 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMd2p gp2 code2 d2 vdd sg13_lv_pmos w=0.6u l=0.13u
* bit 1 (2 units)
XMs1 t1 bias vss vss sg13_lv_nmos w=1u l=16u m=2
XMp1 outp gp1 t1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
XMn1 outn gn1 t1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
XMx1 top zero t1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
XMi1n cb1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi1p cb1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa1n gn1 cb1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMb1n gn1 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMa1p a1 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMb1p gn1 cb1 a1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMc1n gp1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMd1n gp1 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMc1p d1 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMd1p gp1 code1 d1 vdd sg13_lv_pmos w=0.6u l=0.13u
* bit 0 (1 unit)
XMs0 t0 bias vss vss sg13_lv_nmos w=1u l=16u m=1
XMp0 outp gp0 t0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
XMn0 outn gn0 t0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
XMx0 top zero t0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
XMi0n cb0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi0p cb0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMa0n gn0 cb0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMb0n gn0 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMa0p a0 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMb0p gn0 cb0 a0 vdd sg13_lv_pmos w=0.6u l=0.13u
XMc0n gp0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMd0n gp0 zero vss vss sg13_lv_nmos w=0.15u l=0.13u
XMc0p d0 zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMd0p gp0 code0 d0 vdd sg13_lv_pmos w=0.6u l=0.13u
.ends dac_roam
