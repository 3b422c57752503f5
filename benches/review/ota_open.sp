* ota: open-loop gain, unity-gain frequency, phase margin, offset and swing, loaded as in the channel
.include benches/fixture.sp
.include ip/prcell.sp
.include ip/fbnet.sp
.include ip/trimdac.sp
.include ip/replica.sp
.include ip/fbcore.sp
.include ip/ota.sp
.include ip/ibias.sp
.include ip/bufcol.sp

* BIAS
vsup vdd 0 {vdd}
xref vcm iref vdd 0 references
xbias iref vbn itrim vdd 0 ibias

* AMPLIFIER AND DC SERVO
* 1 GH and 1 F close the loop at DC only, so out settles at vcm - shift and vac alone drives inn from 1 Hz up
xota vcm inn out vbn vdd 0 ota
vshift tap out 0
lservo tap inn 1g
cservo inn vac 1
vac vac 0 0 ac 1

* LOAD
* the core's input end is held at vcm, as the virtual ground holds it in the channel
vcore in 0 0.8
vsh sh 0 {vdd}
vsl sl 0 0
vc4 c4 0 {vdd}
vb b 0 0
xcore in out vcm itrim sh sl 0 0 0 0 c4 b vf vf rg
+ mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6
+ ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore
xwells rg mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6 ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd 0 fbcore_wells
xbuf out col col_sel vbn vdd 0 bufcol
vsel col_sel 0 {vdd}
ccol col 0 2p
cwout out 0 30f

.control
* vectors made before the first analysis sit in the const plot, so every later plot sees them
let out_v = 0
let gain_db = 0
let limit_db = 0
let level = 0
let last_out = 0
let last_db = 0
let found = 0
let step = 0
let side = 0
let swing = vector(2)
let sign = vector(2)

* OPERATING POINT
op
let offset_mv = (v(inn) - v(vcm)) * 1e3
let out_v = v(out)
print offset_mv

* OPEN LOOP
ac dec 20 1 1g
let open = -v(out) / v(inn)
let open_db = db(open)
let open_deg = 180 / pi * cph(open)
let margin = 180 + open_deg
let gain_db = open_db[0]
print gain_db
meas ac ugf_hz when open_db=0
meas ac margin_deg find margin when open_db=0

* SWING
* the output is stepped 20 mV at a time from vcm until the gain at 1 Hz has fallen 10 dB
let limit_db = gain_db - 10
let sign[0] = -1
let sign[1] = 1
repeat 2
  let found = 0
  let last_db = gain_db
  let last_out = out_v
  let step = 1
  repeat 60
    if found = 0
      let shift = sign[side] * 0.02 * step
      alter vshift dc = $&shift
      op
      let level = v(out)
      ac lin 1 1 1
      let level_db = db(-v(out) / v(inn))
      * Each op starts afresh and can land on the servo's other solution, with inn above vdd and
      * the input pair reversed. A jump of more than 0.1 V ends the search at the last point held,
      * which understates the swing.
      if abs(level - last_out) > 0.1
        let swing[side] = last_out
        let found = 1
        echo "note: out jumped to $&level V, swing taken at the last point held"
      end
      if found = 0
        if level_db < limit_db
          let swing[side] = last_out + (level - last_out) * (last_db - limit_db) / (last_db - level_db)
          let found = 1
        end
      end
      let last_db = level_db
      let last_out = level
      let step = step + 1
    end
  end
  if found = 0
    echo "error: gain did not fall 10 dB within 1.2 V of swing"
  end
  let side = side + 1
end
let swing_top_v = swing[0]
print swing_top_v
let swing_bottom_v = swing[1]
print swing_bottom_v
quit
.endc
.end
