sampler distortion and device voltages, coherently sampled sine near 1 MHz and full-scale steps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/sampler.sp

.param vdd=1.8 vcm=0.6 amplitude=0.6
.param period=500n track=111.2n
* 31 periods in 64 samples at 2 MS/s
.param fin={31/(64*period)}

vsupply vdd 0 {vdd}
vsignp sigp 0 sin({vcm} {amplitude} {fin})
vsignn sign 0 sin({vcm} {-amplitude} {fin})
vstepp stepp sigp pulse(0 0 300n 1n 1n 499n 1000n)
vstepn stepn sign pulse(0 0 300n 1n 1n 499n 1000n)
rsourcep stepp vinp 100
rsourcen stepn vinn 100

* track for c0 to c3 of each conversion, logic edges of 100 ps
vtrack trk 0 pulse(0 {vdd} 0 100p 100p {track-100p} {period})
vshort tsh 0 0

* arrays as seen from the top plates
xarrayp topp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=563 mult=563
xarrayn topn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=563 mult=563
xcoarsep ctopp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=140 mult=140
xcoarsen ctopn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=140 mult=140

xsampler vinp vinn topp topn ctopp ctopn trk tsh vdd 0 sampler

* Gear integration, because the trapezoidal rule rang by tens of millivolts, alternating from one time point to the
* next, on the small switch nodes after every logic edge
.option method=gear

.control
set num_threads=1
save topp topn ctopp ctopn vinp vinn vdd trk xsampler.trki xsampler.trkb xsampler.trkbl
save xsampler.xsidep.gate xsampler.xsidep.boost xsampler.xsidep.pgate xsampler.xsidep.bottom xsampler.xsidep.shield
save xsampler.xsiden.gate xsampler.xsiden.boost xsampler.xsiden.pgate xsampler.xsiden.bottom xsampler.xsiden.shield
tran 0.2n 32500n
let held_main = v(topp)-v(topn)
let held_coarse = v(ctopp)-v(ctopn)

* held value 5 ns after the track edge, first conversion dropped
let index = vector(64)
let main = vector(64)
let coarse = vector(64)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let at = ($k + 1)*500n + 111.2n + 5n
  meas tran held find held_main at=$&at
  let main[$k] = held
  meas tran held find held_coarse at=$&at
  let coarse[$k] = held
end
setplot new
let index = tran1.index
let main = tran1.main
let coarse = tran1.coarse
wrdata sampler_samples.txt main coarse

* dft of the record, coherent so one bin a tone
foreach array main coarse
  let power = vector(33)
  foreach b 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let phase = 2*pi*$b*index/64
    let power[$b] = (mean($array*cos(phase))^2 + mean($array*sin(phase))^2)
  end
  let signal = power[31]
  let harmonics = power[2] + power[4] + power[6] + power[25] + power[27] + power[29]
  let rest = vecmax(power)*0
  let spur = 0
  foreach b 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    if $b ne 31
      let rest = rest + power[$b]
      if power[$b] > spur
        let spur = power[$b]
      end
    end
  end
  let thd_$array = 10*log10(harmonics/signal)
  let sfdr_$array = 10*log10(signal/spur)
  let sndr_$array = 10*log10(signal/rest)
end
print thd_main sfdr_main sndr_main thd_coarse sfdr_coarse sndr_coarse

* stress run, a full-scale step of opposite sign into each of three tracks, on a time step fine enough for the
* edge peaks, which last about 0.1 ns (5 ps steps raise the peak by less than 3 mV more)
* alter takes numbers only, so the levels below repeat vcm and amplitude.
alter @vsignp[sin] = [ 0.6 0 0 ]
alter @vsignn[sin] = [ 0.6 0 0 ]
alter @vstepp[pulse] = [ -0.6 0.6 300n 1n 1n 499n 1000n ]
alter @vstepn[pulse] = [ 0.6 -0.6 300n 1n 1n 499n 1000n ]
tran 0.01n 1150n

* largest voltage between two terminals of any bootstrap device, both sides, over both runs
* Gate to bulk is left out, because a boosted device is in inversion while its gate is high.
foreach run tran1 tran2
  setplot $run
  let stress_run = 0
  foreach side p n
    let gate = v(xsampler.xside{$side}.gate)
    let boost = v(xsampler.xside{$side}.boost)
    let pgate = v(xsampler.xside{$side}.pgate)
    let bottom = v(xsampler.xside{$side}.bottom)
    let shield = v(xsampler.xside{$side}.shield)
    let input = v(vin{$side})
    let top = v(top{$side})
    let ctop = v(ctop{$side})
    let supply = v(vdd)
    let tracking = v(trk)
    let trki = v(xsampler.trki)
    let trkb = v(xsampler.trkb)
    let trkbl = v(xsampler.trkbl)

    * pass devices
    let stress = abs(gate - input)
    let stress = max(stress, abs(gate - top))
    let stress = max(stress, abs(gate - ctop))
    let stress = max(stress, abs(input - top))
    let stress = max(stress, abs(input - ctop))

    * boost capacitor and its switches
    let stress = max(stress, abs(gate - bottom))
    let stress = max(stress, abs(gate - pgate))
    let stress = max(stress, abs(gate - supply))
    let stress = max(stress, abs(boost - pgate))
    let stress = max(stress, abs(boost - gate))
    let stress = max(stress, abs(boost - supply))
    let stress = max(stress, abs(input - bottom))
    let stress = max(stress, abs(pgate - bottom))
    let stress = max(stress, abs(pgate - supply))
    let stress = max(stress, abs(trki - pgate))
    let stress = max(stress, abs(trki - bottom))
    let stress = max(stress, abs(trki - supply))
    let stress = max(stress, abs(trkb - pgate))
    let stress = max(stress, abs(trkbl - bottom))
    let stress = max(stress, abs(trkbl))
    let stress = max(stress, abs(bottom))

    * gate discharge
    let stress = max(stress, abs(supply - shield))
    let stress = max(stress, abs(gate - shield))
    let stress = max(stress, abs(trkb - shield))
    let stress = max(stress, abs(tracking - shield))
    let stress = max(stress, abs(trkb))
    let stress = max(stress, abs(shield))

    if vecmax(stress) > stress_run
      let stress_run = vecmax(stress)
    end
  end
end
let stress_max_v = max(tran1.stress_run, tran2.stress_run)
let stress_over_supply_v = stress_max_v - v(vdd)[0]
print stress_max_v stress_over_supply_v
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
