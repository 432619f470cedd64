* behavioural stand-in for linamp with set figures
.subckt linamp VDD VDDP VSS INP INN OUT IREF T4 T3 T2 T1 T0 DUTY IMON
+ params: gm=0.5 isource=0.15 isink=0.15 vos=0 rin=1e12 rout=1e12 cout=0 fpole=1e15
+ trip=0 invert=0 drift=0 iq=3e-3 icross=2e-3 icross_step=0 imon=0.2e-3 vdd_cap=0 vddp_cap=0

* input and extra pole
Rin INN VSS {rin}
Bin error VSS V = v(INP) + vos - v(INN)
Rpole error lag 1k
Cpole lag VSS {1/(2*3.14159265*1k*fpole)}

* output transconductor
Bout VDDP drive I = v(lag,VSS) > 0 ? isource*tanh(gm*v(lag,VSS)/isource) : isink*tanh(gm*v(lag,VSS)/isink)
Rout drive VSS {rout}
Cout drive VSS {cout}

* supply coupling into the output
Cvdd VDD drive {vdd_cap}
Cvddp VDDP drive {vddp_cap}

* body diodes of the output devices, which hold OUT near the rails past the limits
Dlow VSS drive body
Dhigh drive VDDP body
.model body d

* duty flag on the OUT pin current, its trip moved by drift for each volt of OUT above mid supply
Vsense drive OUT 0
Bduty DUTY VSS V = v(VDD,VSS)*(0.5 + (0.5 - invert)*tanh((i(Vsense) - trip - drift*(v(OUT,VSS) - v(VDD,VSS)/2))/1u))

* supplies, the crossover current rising by icross_step for each code step of the trim pins (1.2 V a one)
Iquiet VDD VSS {iq - imon}
Bpower VDDP VSS I = {icross + imon} + {icross_step}*(16*v(T4, VSS) + 8*v(T3, VSS) + 4*v(T2, VSS) + 2*v(T1, VSS) + v(T0, VSS))/1.2
Icopy VDD IMON {imon}

* bias and trim pins
Riref IREF VSS 100k
Rtrim4 T4 VSS 1meg
Rtrim3 T3 VSS 1meg
Rtrim2 T2 VSS 1meg
Rtrim1 T1 VSS 1meg
Rtrim0 T0 VSS 1meg
.ends linamp
