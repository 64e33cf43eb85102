Interpolating amplifier output noise as a follower with the column load

* An estimate only: the channel is clocked, and .noise sees one operating point with the
* capacitors driven. The noise that a hold samples onto a capacitor is added as the kT/C of one
* 100 fF capacitor, so the resistors are made noiseless to avoid counting it twice. They stand
* for the closed switches because a fully-on nfet_g5v0d10v5 gives negative thermal noise in
* .noise. One whole kT/C is more than the three capacitors give through the 2:1:1 weights
* (0.61 of it), so the total errs high.

vdda vdda 0 {vdd}
vss vss 0 0
bib vdda ibias i=1u*(temper+273.15)/300.15
bkelvin kelvin 0 v=temper+273.15

vin src vss 1.6 ac 1
rsa src in_a 10k noisy=0
rsb src in_b 10k noisy=0
rsc src in_c 10k noisy=0
ca in_a vss 100f
cb in_b vss 100f
cc in_c vss 100f
itp trim_p vss 59n
itn trim_n vss 59n
xamp in_a in_b in_c out out trim_p trim_n ibias vbn vss vdda vss vdda vdda vss interpolating_amp
ccmp out vss 10f

* column line, 7 kohm and 30 pF
c0 out vss 5p
rl1 out l1 2.333k
cl1 l1 vss 10p
rl2 l1 l2 2.333k
cl2 l2 vss 10p
rl3 l2 far 2.334k
cl3 far vss 5p

.control
op
let kelvin = v(kelvin)
set kelvin = $&kelvin

* worst of three levels, integrated from 1 Hz to 10 MHz
set out_noise = 0
set noise_level = 0
foreach level 0.4 1.6 2.8
  alter vin dc = $level
  noise v(out) vin dec 20 1 10meg
  let level_noise = onoise_total*1e6
  if level_noise > $out_noise
    set out_noise = $&level_noise
    set noise_level = $level
  end
end

let ktc = sqrt(1.380649e-23*$kelvin/100e-15)*1e6
let total = sqrt($out_noise^2 + ktc^2)
echo "out_noise_uv_rms = $out_noise"
echo "out_noise_level_v = $noise_level"
echo "ktc_uv_rms = $&ktc"
echo "total_noise_uv_rms = $&total"
.endc
.end
