vga largest output at -40 dBc of HD3 at one control point, 10 MHz tone
.lib cornerMOShv.lib mos_tt
.include ../cells/vga.spice

.param vdd=3.3 ictl=0 amp=0
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ictl vdd ictrl {ictl}
Vcm cm 0 1.65
Vin vd 0 dc 0 ac 1 sin(0 {amp} 10meg)
Ep inp_s cm vd 0 0.5
En inn_s cm vd 0 -0.5
Rsp inp_s inp 25
Rsn inn_s inn 25
Xdut inp inn outp outn ictrl iref vdd 0 vga
Cp outp 0 0.3p
Cn outn 0 0.3p

* sample clock
* linearize draws straight lines between the simulator's own time points, and at 32 points a cycle
* that reads HD3 0.3 dB low on the first cut. The corners of this pulse are breakpoints on every
* sample of the measured cycle, so each sample is a simulated point.
Vgrid grid 0 pulse(0 1 100n 6.25n 6.25n 6.25n 18.75n)

.control
set num_threads=1
save v(outp) v(outn)

* first input peak for 0.25 V peak differential output at the small-signal gain
ac lin 1 10e6 10e6
let peak = 0.25 / mag(v(outp) - v(outn))
set peak = "$&peak"
destroy all
setplot const
let steps = 0
let hd3 = 0
let a1 = 0
let in_vpp_mv = 0
let below = 0
let below_hd3 = 0
let above = 0
let above_hd3 = 0
let last = 0
let last_hd3 = 0
let slope = 2

* HD3 grows as the square of the input, so the first step scales the input by the fourth root of the
* power ratio still missing, at most four times either way, and the run stops within 0.2 dB of -40 dBc.
* Near the cancellation point HD3 grows as the third power or more, and a fixed square law then
* overshoots each way and needs more than six runs to settle, or never settles. Each later step uses the slope in dB a dB of its last two runs,
* held between 1 and 8, and falls back on interpolating in dB between the nearest runs on either side
* of -40 dBc where that slope would leave them.
* Each transient is one settling and one measured cycle at 16 points a cycle, where hd.sp runs 3 and 8
* at 256. Without the settling cycle HD3 moves by up to 0.36 dB on the first cut. linearize gives 17
* points with both ends, and the last is dropped.
while steps < 6
  alterparam amp = $peak
  reset
  tran 6.25n 200n 100n 6.25n
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  let samples = out[0,15]
  let phase = 2 * pi * vector(16) / 16
  let const.a1 = 2 * sqrt(mean(samples * cos(phase))^2 + mean(samples * sin(phase))^2)
  let a3 = 2 * sqrt(mean(samples * cos(3 * phase))^2 + mean(samples * sin(3 * phase))^2)
  let const.hd3 = 20 * log10(a3 / const.a1)
  let const.in_vpp_mv = 2000 * $peak
  destroy all
  setplot const
  let steps = steps + 1
  echo "step $&steps at $peak V input peak: HD3 $&hd3 dBc, fundamental $&a1 V peak"
  if abs(hd3 + 40) < 0.2
    break
  end
  let now = $peak
  if last > 0
    let span = 20 * log10(now / last)
    if abs(span) > 1e-6
      let slope = (hd3 - last_hd3) / span
    end
  end
  if slope < 1
    let slope = 1
  end
  if slope > 8
    let slope = 8
  end
  let last = now
  let last_hd3 = hd3
  if hd3 < -40
    let below = now
    let below_hd3 = hd3
  else
    let above = now
    let above_hd3 = hd3
  end
  let scale = 10^((-40 - hd3) / (20 * slope))
  if scale > 4
    let scale = 4
  end
  if scale < 0.25
    let scale = 0.25
  end
  let peak = now * scale
  if below > 0
    if above > 0
      if (peak - below) * (peak - above) >= 0
        let share = (-40 - below_hd3) / (above_hd3 - below_hd3)
        let peak = below * (above / below)^share
      end
    end
  end
  set peak = "$&peak"
end

let out_vpp = 2 * a1
echo "hdlimit_hd3_dbc = $&hd3"
echo "hdlimit_out_vpp = $&out_vpp"
echo "hdlimit_in_vpp_mv = $&in_vpp_mv"
echo "hdlimit_steps = $&steps"
.endc
.end
