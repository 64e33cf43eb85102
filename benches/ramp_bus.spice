* Ramp buses as the outermost of 960 channels see them

* one section: bus resistance and one channel's load
.subckt ramp_section a b vss
r1 a b 0.03
c1 b vss 318f
.ends ramp_section

.subckt ramp_sections_10 a b vss
x1 a n1 vss ramp_section
x2 n1 n2 vss ramp_section
x3 n2 n3 vss ramp_section
x4 n3 n4 vss ramp_section
x5 n4 n5 vss ramp_section
x6 n5 n6 vss ramp_section
x7 n6 n7 vss ramp_section
x8 n7 n8 vss ramp_section
x9 n8 n9 vss ramp_section
x10 n9 b vss ramp_section
.ends ramp_sections_10

.subckt ramp_sections_100 a b vss
x1 a n1 vss ramp_sections_10
x2 n1 n2 vss ramp_sections_10
x3 n2 n3 vss ramp_sections_10
x4 n3 n4 vss ramp_sections_10
x5 n4 n5 vss ramp_sections_10
x6 n5 n6 vss ramp_sections_10
x7 n6 n7 vss ramp_sections_10
x8 n7 n8 vss ramp_sections_10
x9 n8 n9 vss ramp_sections_10
x10 n9 b vss ramp_sections_10
.ends ramp_sections_100

* 960 sections, the channel at the far end
.subckt ramp_ladder a b vss
x1 a n1 vss ramp_sections_100
x2 n1 n2 vss ramp_sections_100
x3 n2 n3 vss ramp_sections_100
x4 n3 n4 vss ramp_sections_100
x5 n4 n5 vss ramp_sections_100
x6 n5 n6 vss ramp_sections_100
x7 n6 n7 vss ramp_sections_100
x8 n7 n8 vss ramp_sections_100
x9 n8 n9 vss ramp_sections_100
x10 n9 n10 vss ramp_sections_10
x11 n10 n11 vss ramp_sections_10
x12 n11 n12 vss ramp_sections_10
x13 n12 n13 vss ramp_sections_10
x14 n13 n14 vss ramp_sections_10
x15 n14 b vss ramp_sections_10
.ends ramp_ladder

* Ramp generator: a 6-bit index (0/1 V bridge outputs with 2 ns edges) sets Vr(n) and
* Vr(n+1); each bus leaves a 5 ohm, 1 pF source and runs the full ladder.
.subckt ramp_buses r5 r4 r3 r2 r1 r0 vrn vrp vss
bn srcn_i vss v=0.4+0.0375*(32*v(r5)+16*v(r4)+8*v(r3)+4*v(r2)+2*v(r1)+v(r0))
bp srcp_i vss v=0.4375+0.0375*(32*v(r5)+16*v(r4)+8*v(r3)+4*v(r2)+2*v(r1)+v(r0))
rsn srcn_i srcn 5
rsp srcp_i srcp 5
csn srcn vss 1p
csp srcp vss 1p
xln srcn vrn vss ramp_ladder
xlp srcp vrp vss ramp_ladder
.ends ramp_buses

* Column line: three pi sections, 7 kohm and 30 pF
.subckt column_line near far vss
c0 near vss 5p
r1 near n1 2.333k
c1 n1 vss 10p
r2 n1 n2 2.333k
c2 n2 vss 10p
r3 n2 far 2.334k
c3 far vss 5p
.ends column_line
