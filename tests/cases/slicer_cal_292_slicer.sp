* the slicer of ss_hot sample 292's missed read: its tails at 4 x area (commit 4cc156e),
* copied from that run's netlist
.subckt slicer_inv a y vdd vss wp=0.3u wn=0.3u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends slicer_inv

.subckt slicer_line y bit sgn f vdd vss
XMpb y bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMps y sgn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMnb y bit f vss sg13_lv_nmos w=0.3u l=0.13u
.ends slicer_line

.subckt slicer inp inn refp refn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
XMts ts clk vss vss sg13_lv_nmos w=10u l=0.52u ng=2
XMtr tr clk vss vss sg13_lv_nmos w=10u l=0.52u ng=2
XM1 da inp ts vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 db inn ts vss sg13_lv_nmos w=8u l=0.13u ng=4
XM3 db refp tr vss sg13_lv_nmos w=8u l=0.13u ng=4
XM4 da refn tr vss sg13_lv_nmos w=8u l=0.13u ng=4
XM5 xa xb da vss sg13_lv_nmos w=3u l=0.2u
XM6 xb xa db vss sg13_lv_nmos w=3u l=0.2u
XM7 xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM8 xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u
XMr1 da clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr2 db clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr3 xa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr4 xb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB1a xa ya vdd vss slicer_inv wp=0.5u wn=0.5u
XB2a ya za vdd vss slicer_inv wp=1.5u wn=0.8u
XB1b xb yb vdd vss slicer_inv wp=0.5u wn=0.5u
XB2b yb zb vdd vss slicer_inv wp=1.5u wn=0.8u
XMs1 outp za vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs2 outp outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs3 outp outn s1 vss sg13_lv_nmos w=1u l=0.13u
XMs4 s1 za vss vss sg13_lv_nmos w=1u l=0.13u
XMs5 outn zb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs6 outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs7 outn outp s2 vss sg13_lv_nmos w=1u l=0.13u
XMs8 s2 zb vss vss sg13_lv_nmos w=1u l=0.13u
XIs trim5 t5b vdd vss slicer_inv wp=0.3u wn=0.3u
XFa fa trim5 vss vss sg13_lv_nmos w=1u l=0.13u
XFb fb t5b vss vss sg13_lv_nmos w=1u l=0.13u
XLa4 ca4 trim4 trim5 fa vdd vss slicer_line
XLa3 ca3 trim3 trim5 fa vdd vss slicer_line
XLa2 ca2 trim2 trim5 fa vdd vss slicer_line
XLa1 ca1 trim1 trim5 fa vdd vss slicer_line
XLa0 ca0 trim0 trim5 fa vdd vss slicer_line
XLb4 cb4 trim4 t5b fb vdd vss slicer_line
XLb3 cb3 trim3 t5b fb vdd vss slicer_line
XLb2 cb2 trim2 t5b fb vdd vss slicer_line
XLb1 cb1 trim1 t5b fb vdd vss slicer_line
XLb0 cb0 trim0 t5b fb vdd vss slicer_line
XCa4 ca4 da ca4 vss sg13_lv_nmos w=0.185u l=0.2u m=16
XCa3 ca3 da ca3 vss sg13_lv_nmos w=0.185u l=0.2u m=8
XCa2 ca2 da ca2 vss sg13_lv_nmos w=0.185u l=0.2u m=4
XCa1 ca1 da ca1 vss sg13_lv_nmos w=0.185u l=0.2u m=2
XCa0 ca0 da ca0 vss sg13_lv_nmos w=0.185u l=0.2u m=1
XCb4 cb4 db cb4 vss sg13_lv_nmos w=0.185u l=0.2u m=16
XCb3 cb3 db cb3 vss sg13_lv_nmos w=0.185u l=0.2u m=8
XCb2 cb2 db cb2 vss sg13_lv_nmos w=0.185u l=0.2u m=4
XCb1 cb1 db cb1 vss sg13_lv_nmos w=0.185u l=0.2u m=2
XCb0 cb0 db cb0 vss sg13_lv_nmos w=0.185u l=0.2u m=1
XDa4 ca4 vss cap_cmim w=10.15u l=10.15u
XDa3 ca3 vss cap_cmim w=7.15u l=7.15u
XDa2 ca2 vss cap_cmim w=5.05u l=5.05u
XDa1 ca1 vss cap_cmim w=3.55u l=3.55u
XDa0 ca0 vss cap_cmim w=2.5u l=2.5u
XDb4 cb4 vss cap_cmim w=10.15u l=10.15u
XDb3 cb3 vss cap_cmim w=7.15u l=7.15u
XDb2 cb2 vss cap_cmim w=5.05u l=5.05u
XDb1 cb1 vss cap_cmim w=3.55u l=3.55u
XDb0 cb0 vss cap_cmim w=2.5u l=2.5u
Cwda da vss 4f
Cwdb db vss 4f
Cwxa xa vss 2f
Cwxb xb vss 2f
.ends slicer
