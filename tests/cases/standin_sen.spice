* Behavioural stand-in for posnull whose offset, DC gain error and supply coupling follow SEN, and
* whose three gains each have their own second-order pole. Used only to test the benches' figures
* with SEN low and at gain 50. Supply coupling is input-referred, on the deviation of VDD from vdd.
.param gain_error=0 gain_error_off=0 vos=0 vos_off=0 supply=0 supply_off=0
.param pole_hz=30meg pole_50_hz=6meg pole_100_hz=3meg q=0.5 clip=1k idd=1m

.subckt posnull VDD VSS INP REF OUT IBIAS G10 G50 SEN Z
rbias IBIAS VSS 10k
rload VDD VSS {3.3/idd}
vvm vm VSS 1.2
vvc vc vm -60m

bon on 0 v = v(SEN) > 0.5*v(VDD) ? 1 : 0
bgain gain 0 v = v(G10) > 0.5*v(VDD) ? 10 : (v(G50) > 0.5*v(VDD) ? 50 : 100)
berror error 0 v = v(on) > 0.5 ? gain_error : gain_error_off
boffset offset 0 v = v(on) > 0.5 ? vos : vos_off
bcouple couple 0 v = v(on) > 0.5 ? supply : supply_off
braw raw 0 v = v(gain)*(1 + v(error))*(v(INP) - v(REF) + v(offset) + v(couple)*(v(VDD) - vdd))
blimit limited 0 v = clip*tanh(v(raw)/clip)

xpole10 limited section10 lowpass_sen f0={pole_hz} q={q}
xpole50 limited section50 lowpass_sen f0={pole_50_hz} q={q}
xpole100 limited section100 lowpass_sen f0={pole_100_hz} q={q}
bout OUT REF v = v(G10) > 0.5*v(VDD) ? v(section10) : (v(G50) > 0.5*v(VDD) ? v(section50) : v(section100))
.ends posnull

.subckt lowpass_sen in out f0=1meg q=0.5
rseries in mid {sqrt(1/((2*3.14159265*f0)**2*1p)/1p)/q} noisy=0
lseries mid out {1/((2*3.14159265*f0)**2*1p)}
cshunt out 0 1p
.ends lowpass_sen
