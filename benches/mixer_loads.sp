lna mixer loads: least real part into the pad with series-inductive mixer loads in both bands
.include ../spice/lna.spice

* SOURCE AND COIL
* The band's coil, each with Q of 8 at its own frequency
.param band=0
.param coil_l={band > 0.5 ? 5.4n : 14n}
.param coil_r={band > 0.5 ? 10.18 : 11}
vsrc emf 0 dc 0 ac 1
rsrc emf coil_in 50
lcoil coil_in coil_mid {coil_l}
rcoil coil_mid rfin {coil_r}

* SUPPLY, ENABLE AND BAND
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 {band * vdd}
rband band_drive band 1k

* DEVICE AND MIXER LOAD
* The mixer's input as a series inductance into a capacitance with no loss, the case that the
* specification's 150 fF leaves out.
.param load_l=1n
.param load_c=50f
xdut rfin rfout en band vdd 0 lna
lload rfout load_mid {load_l}
cload load_mid 0 {load_c}

.control
set num_threads=1
let worst = vector(2)
let worst[0] = 1e6
let worst[1] = 1e6
foreach band 0 1
  foreach inductance 1n 3n 10n
    foreach capacitance 50f 150f 1p
      alterparam band=$band
      alterparam load_l=$inductance
      alterparam load_c=$capacitance
      reset
      ac dec 50 100meg 20g
      let zpad = v(rfin) * @rcoil[resistance] / (v(coil_mid) - v(rfin))
      let least = vecmin(real(zpad))
      if least < worst[$band]
        let worst[$band] = least
      end
    end
  end
end
let zin_re_min_1g_ohm = worst[0]
let zin_re_min_2g4_ohm = worst[1]
print zin_re_min_1g_ohm zin_re_min_2g4_ohm
.endc
.end
