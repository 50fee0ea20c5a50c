Comparator decisions at small overdrive after the residues of a conversion
* CLK runs at its shortest low time, 45 % of the period, so a trial bit that rises at a falling edge has
* 0.72 us (at tclk = 1.6 us) until the rising edge that latches it. Every bottom plate of the array carries the
* same level, so a plate step moves IN as an equal step of VIN would, scaled by the array's attenuation, and the
* steps and bands below are in LSB of VIN.
* After the auto-zero the plates step as in three carries, one after the other:
*   31 to 32, IN 32 LSB below the trip point for the high time, then 0.5 LSB above it (decide_down)
*   its mirror, 32 LSB above, then 0.5 LSB below (decide_up)
*   255 to 256, IN 256.5 LSB above for the bit 9 trial, 255.5 LSB below once bit 9 falls, then 0.45 LSB above
*   for bit 8 (decide_carry)
* A search then finds the smallest overdrive that is decided by the latching edge. Bits 8 to 0 start from
* the 255.5 LSB residue below the trip point (band_lsb). Bit 9 starts from the balanced auto-zero point, where
* OUT rests low because INV3's input sits above VDDD, and is searched on both sides (band9_below_lsb and
* band9_above_lsb). Bit 9 has a whole period in a conversion, so its window here is the short one.

.param tclk=1.6u naz=4 lsb={vdd/1024} vin=1 thigh={0.55*tclk}
.param t_reset={thigh} t_track={tclk} t_release={tclk+thigh} t_open={(1+naz)*tclk+thigh} t_first={(2+naz)*tclk}
.param carries=1 search9=0 sign9=-1 searchband=0 od=0.5 searches=1
.csparam searches={searches}
.csparam t_first={t_first} t_stop={t_first+7*tclk} t_latch9={t_first+tclk-thigh} t_latch_band={t_first+2*tclk}
.csparam t_fall1={t_first+thigh} t_fall2={t_first+tclk+thigh} t_fall3={t_first+3*tclk+thigh}
.csparam t_latch1={t_first+tclk-10n} t_latch2={t_first+2*tclk-10n} t_latch3={t_first+4*tclk-10n}
.csparam t_before1={t_first+thigh-10n} t_before2={t_first+tclk+thigh-10n} t_before3={t_first+3*tclk+thigh-10n}
.csparam half_vddd={vddd/2}
* abstol stays at the default 1 pA. At 1 fA the operating point does not converge against the 55 mohm series
* resistors of the array's cap_cmim, and the transient op that ngspice falls back to takes longer than the run.
.options reltol=1e-5 vntol=1e-8 abstol=1e-12 method=gear

xdut in out azn en enn vdda vddd vss comparator
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
* the comparator leaves power-down 100 ns into cycle 0, so in2 starts from its clamp
ven en 0 pwl(0 0 100n 0 105n {vdd})
venn enn 0 pwl(0 {vdd} 100n {vdd} 105n 0)
vazn azn 0 pwl(0 {vdd} {t_release} {vdd} {t_release+5n} 0 {t_open} 0 {t_open+5n} {vdd})

* array on the input
xcdac in lsb p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt msbinitn lsbinit vdda vss cdac

* node switches as in the conversion: lsb reset released at the falling edge of cycle 0, msb hold at that of cycle 1
vlsbinit lsbinit 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+5n} 0)
vmsbinitn msbinitn 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd})

* plate level: VIN from the rising edge of cycle 1, plus the carries and the two searches, which alterparam
* turns on and off
* The 100 ns ramp to VIN keeps the charging current through the hold switch small, so that the MSB node stays
* near VDDA and settles there well before the release.
vplate plate s1 pwl(0 0 {t_first} 0 {t_first+5n} {-32*carries*lsb}
+ {t_first+thigh} {-32*carries*lsb} {t_first+thigh+5n} {0.5*carries*lsb}
+ {t_first+tclk} {0.5*carries*lsb} {t_first+tclk+5n} {32*carries*lsb}
+ {t_first+tclk+thigh} {32*carries*lsb} {t_first+tclk+thigh+5n} {-0.5*carries*lsb}
+ {t_first+2*tclk} {-0.5*carries*lsb} {t_first+2*tclk+5n} {256.5*carries*lsb}
+ {t_first+3*tclk} {256.5*carries*lsb} {t_first+3*tclk+5n} {-255.5*carries*lsb}
+ {t_first+3*tclk+thigh} {-255.5*carries*lsb} {t_first+3*tclk+thigh+5n} {0.45*carries*lsb})
vplate9 s1 s2 pwl(0 0 {t_first} 0 {t_first+5n} {search9*sign9*od*lsb})
vplateband s2 s3 pwl(0 0 {t_first} 0 {t_first+5n} {256.5*searchband*lsb}
+ {t_first+tclk} {256.5*searchband*lsb} {t_first+tclk+5n} {-255.5*searchband*lsb}
+ {t_first+tclk+thigh} {-255.5*searchband*lsb} {t_first+tclk+thigh+5n} {searchband*od*lsb})
vin s3 0 pwl(0 0 {t_track} 0 {t_track+100n} {vin})
vp9 p9 plate 0
vp8 p8 plate 0
vp7 p7 plate 0
vp6 p6 plate 0
vp5 p5 plate 0
vp4 p4 plate 0
vp3 p3 plate 0
vp2 p2 plate 0
vp1 p1 plate 0
vp0 p0 plate 0
vpt pt plate 0

.control
* carries
tran 5n $&t_stop 0 10n
meas tran out_high_v find v(out) at=$&t_before1
meas tran out_above_v find v(out) at=$&t_latch1
meas tran out_low_v find v(out) at=$&t_before2
meas tran out_below_v find v(out) at=$&t_latch2
meas tran out_carry_high_v find v(out) at=$&t_before3
meas tran out_carry_v find v(out) at=$&t_latch3
* a decision that never comes leaves the sentinel of 1 s
let fall_at = 1
let rise_at = 1
let carry_at = 1
meas tran fall_at when v(out)=$&half_vddd fall=last from=$&t_fall1 to=$&t_latch1
meas tran rise_at when v(out)=$&half_vddd rise=last from=$&t_fall2 to=$&t_latch2
meas tran carry_at when v(out)=$&half_vddd fall=last from=$&t_fall3 to=$&t_latch3
let decide_down_ns = (fall_at - t_fall1)*1e9
let decide_up_ns = (rise_at - t_fall2)*1e9
let decide_carry_ns = (carry_at - t_fall3)*1e9
let wrong_carries = (out_above_v gt half_vddd) + (out_below_v lt half_vddd) + (out_high_v lt half_vddd)
let wrong_decisions = wrong_carries + (out_low_v gt half_vddd) + (out_carry_v gt half_vddd) + (out_carry_high_v lt half_vddd)
print decide_down_ns decide_up_ns decide_carry_ns wrong_decisions

* searches by bisection over [0, 1] LSB in eight steps (1/256 LSB), each a transient of its own; the state
* is kept in the const plot, because every transient opens a new plot. A band of 1 means that even 1 LSB
* was not decided; a band of 1/256 means that the least overdrive tried was decided
* searches = 0 leaves them out, for a run that needs the decision times alone
if searches > 0
  setplot const
  let vhalf = half_vddd
  let side = 0
  while side < 3
    alterparam carries = 0
    if side = 0
      alterparam searchband = 1
      alterparam search9 = 0
      let t_end = t_latch_band
    else
      alterparam searchband = 0
      alterparam search9 = 1
      let t_end = t_latch9
    end
    if side = 1
      alterparam sign9 = -1
    end
    if side = 2
      alterparam sign9 = 1
    end
    let low = 0
    let high = 1
    let step = 0
    while step < 9
      if step = 0
        let trial = high
      else
        let trial = (low + high)/2
      end
      alterparam od = $&trial
      reset
      tran 5n $&t_end 0 10n
      let last = v(out)[length(v(out)) - 1]
      set last_v = $&last
      setplot const
      let last = $last_v
      if side = 1
        let decided = last gt vhalf
      else
        let decided = last lt vhalf
      end
      if step = 0
        if decided = 0
          break
        end
      else
        if decided
          let high = trial
        else
          let low = trial
        end
      end
      let step = step + 1
    end
    if side = 0
      let band_lsb = high
    end
    if side = 1
      let band9_below_lsb = high
    end
    if side = 2
      let band9_above_lsb = high
    end
    let side = side + 1
  end
  print band_lsb band9_below_lsb band9_above_lsb
end
.endc
.end
