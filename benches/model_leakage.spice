model_leakage: noise current and loop transconductance of the leakage compensator at in, for the channel model
.param vin=0.8 iheld=0
.include ../spice/bias.spice
.include ../spice/leakage.spice

* compensator alone, sink selected, in held at the channel's level
vdd vdd 0 {vdd}
xbias vdd 0 iref vbn vbp vcn vcp vbg bias
ibias 0 iref 10u
rbias iref 0 10meg noisy=0
xleakage vdd 0 in csa_out rep vbn vbp lc_en lc_pol leakage
vlcen lc_en 0 {vdd}
vlcpol lc_pol 0 0
vin in 0 dc {vin} ac 0
vrep rep 0 dc {vin}

* DC servo in place of the CSA
* csa_out moves by 1 mV per pA of error between the returned current and iheld, within 0.3 V of rep so that
* Newton cannot land on a state with csa_out far outside the supply. The 1e6 F holder keeps the servo out of
* every frequency that the AC and noise runs see, so the loop is open there and csa_out is driven by vhold.
* The holder would also pin csa_out at 0 V through ngspice's transient operating point, so that fallback is
* switched off and a failed operating point is an error.
bservo servo 0 v = v(rep) + 0.3 * tanh(1e9 * (-i(vin) - {iheld}) / 0.3)
rservo servo csa_out 1k noisy=0
cservo csa_out hold 1e6
vhold hold 0 dc 0 ac 0
.nodeset v(csa_out)={vin}

* replica of the sink's rhigh at 1 uA, to read the sink's current from its source node
xrreplica replica 0 0 rhigh w=0.5u l=37u b=0
ireplica 0 replica 1u

* current out of in as a voltage, 1 V per A
hsense sense 0 vin 1

.control
optran 1 1 1 0 0 0
foreach case 0 10n 50n 100n 200n 500n 1u
  alterparam iheld = $case
  reset
  op
  let returned = -i(vin)
  let sink = v(xleakage.sinks) / (v(replica) / 1e-6)
  let sinkgate = v(xleakage.sinkgate)
  let error = v(csa_out) - v(rep)
  print returned sink sinkgate error > model_leakage_dc_{$case}.txt

  alter @vhold[acmag] = 1
  ac dec 20 0.1 100meg
  wrdata model_leakage_gain_{$case}.txt i(vin)
  alter @vhold[acmag] = 0

  noise v(sense) vin dec 20 10 100meg 1
  setplot previous
  wrdata model_leakage_noise_{$case}.txt onoise_spectrum
end
.endc
.end
