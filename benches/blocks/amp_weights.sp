Interpolating amplifier weights at 0.7, 1.6 and 2.5 V

vdda vdda 0 {vdd}
vss vss 0 0
bib vdda ibias i=1u*(temper+273.15)/300.15
* each input through a closed selector and sampling switch (about 10 kohm) onto its capacitor
va src_a vss 1.6 ac 0
vb src_b vss 1.6 ac 0
vc src_c vss 1.6 ac 0
rsa src_a in_a 10k
rsb src_b in_b 10k
rsc src_c in_c 10k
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

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* Each weight is the follower's gain from one input at 1 Hz, in place of the 10 mV steps of
* amp_dc.sp: on the extracted block some stepped operating points fell back to a transient
* start that settles only to about 10 uV, which is 0.4% of an in_b step. The gains are carried
* between analyses as their offsets from 0.5 and 0.25 in ppm, because a variable keeps six digits.
.control
save out
set weight_error = 0
foreach level 0.7 1.6 2.5
  alter va dc = $level
  alter vb dc = $level
  alter vc dc = $level

  alter va acmag = 1
  ac lin 1 1 1
  let gain = (real(v(out)) - 0.5)*1e6
  set ga = $&gain
  alter va acmag = 0
  alter vb acmag = 1
  ac lin 1 1 1
  let gain = (real(v(out)) - 0.25)*1e6
  set gb = $&gain
  alter vb acmag = 0
  alter vc acmag = 1
  ac lin 1 1 1
  let gain = (real(v(out)) - 0.25)*1e6
  set gc = $&gain
  alter vc acmag = 0

  let gain_a = 0.5 + $ga*1e-6
  let gain_b = 0.25 + $gb*1e-6
  let gain_c = 0.25 + $gc*1e-6
  let total = gain_a + gain_b + gain_c
  let error_a = abs(gain_a/total/0.5 - 1)*100
  let error_b = abs(gain_b/total/0.25 - 1)*100
  let error_c = abs(gain_c/total/0.25 - 1)*100
  let worst = max(max(max(error_a, error_b), error_c), $weight_error)
  set weight_error = $&worst
end
echo "weight_error_pct = $weight_error"
.endc
.end
