sampler distortion, coherently sampled sine near 1 MHz at full swing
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
rsourcep sigp vinp 100
rsourcen sign vinn 100

* track for c0 to c3 of each conversion, logic edges of 100 ps
vtrack trk 0 pulse(0 {vdd} 0 100p 100p {track-100p} {period})
vshort tsh 0 0

* arrays as seen from the top plates
xarrayp topp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=563 mult=563
xarrayn topn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=563 mult=563
xcoarsep ctopp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=140 mult=140
xcoarsen ctopn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=140 mult=140

xsampler vinp vinn topp topn ctopp ctopn trk tsh vdd 0 sampler

.control
set num_threads=1
save topp topn ctopp ctopn vinp vinn vdd xsampler.xsidep.gate xsampler.xsidep.boost xsampler.xsidep.pgate xsampler.xsidep.bottom xsampler.xsiden.gate
tran 0.2n 32500n
let held_main = v(topp)-v(topn)

* largest gate-source or gate-drain voltage on the boosted side, over the whole run
let gate = v(xsampler.xsidep.gate)
let boost = v(xsampler.xsidep.boost)
let pgate = v(xsampler.xsidep.pgate)
let bottom = v(xsampler.xsidep.bottom)
let stress = abs(gate - v(vinp))
let stress = max(stress, abs(gate - v(topp)))
let stress = max(stress, abs(gate - bottom))
let stress = max(stress, abs(gate - pgate))
let stress = max(stress, abs(gate - v(vdd)))
let stress = max(stress, abs(boost - pgate))
let stress = max(stress, abs(boost - gate))
let stress_max_v = vecmax(stress)
print stress_max_v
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
.endc
.end
