* Ramp buses as the outermost of 960 channels see them

* One section stands for 20 channels: their bus resistance (0.03 ohm each) and load (318 fF
* each). 48 of them leave the far end 14 uV slower at 27 ns after a step than 960 single
* sections do, and cut the whole-channel benches' time by about a quarter.
.subckt ramp_section a b vss
r1 a b 0.6
c1 b vss 6.36p
.ends ramp_section

* 960 channels, the channel at the far end
.subckt ramp_ladder a b vss
x1 a n1 vss ramp_section
x2 n1 n2 vss ramp_section
x3 n2 n3 vss ramp_section
x4 n3 n4 vss ramp_section
x5 n4 n5 vss ramp_section
x6 n5 n6 vss ramp_section
x7 n6 n7 vss ramp_section
x8 n7 n8 vss ramp_section
x9 n8 n9 vss ramp_section
x10 n9 n10 vss ramp_section
x11 n10 n11 vss ramp_section
x12 n11 n12 vss ramp_section
x13 n12 n13 vss ramp_section
x14 n13 n14 vss ramp_section
x15 n14 n15 vss ramp_section
x16 n15 n16 vss ramp_section
x17 n16 n17 vss ramp_section
x18 n17 n18 vss ramp_section
x19 n18 n19 vss ramp_section
x20 n19 n20 vss ramp_section
x21 n20 n21 vss ramp_section
x22 n21 n22 vss ramp_section
x23 n22 n23 vss ramp_section
x24 n23 n24 vss ramp_section
x25 n24 n25 vss ramp_section
x26 n25 n26 vss ramp_section
x27 n26 n27 vss ramp_section
x28 n27 n28 vss ramp_section
x29 n28 n29 vss ramp_section
x30 n29 n30 vss ramp_section
x31 n30 n31 vss ramp_section
x32 n31 n32 vss ramp_section
x33 n32 n33 vss ramp_section
x34 n33 n34 vss ramp_section
x35 n34 n35 vss ramp_section
x36 n35 n36 vss ramp_section
x37 n36 n37 vss ramp_section
x38 n37 n38 vss ramp_section
x39 n38 n39 vss ramp_section
x40 n39 n40 vss ramp_section
x41 n40 n41 vss ramp_section
x42 n41 n42 vss ramp_section
x43 n42 n43 vss ramp_section
x44 n43 n44 vss ramp_section
x45 n44 n45 vss ramp_section
x46 n45 n46 vss ramp_section
x47 n46 n47 vss ramp_section
x48 n47 b vss ramp_section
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
