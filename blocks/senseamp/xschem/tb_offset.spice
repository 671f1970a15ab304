* tb_offset: sense-amplifier input offset, Monte Carlo with local mismatch, bisection per seed.
* Template filled by plaquad/benches/bench_column.py (tokens between @ signs); the deck runs in build/.
* Input common mode VDD - @VCM_DROP@ V (bitlines precharged to VDD, one side discharging).
* Per seed: setseed k + mc_source (new mismatch draw), then bisection of the input differential
* d = INP - INN over [-@BOUND@, +@BOUND@] V: decision '1' (DOUT > DOUTB after SE) -> offset < d.
* An offset beyond the bound converges onto the bound, so it is reported (and fails), not lost.
* KLU solver and only the two outputs saved: the same decisions as the default solver, ~1.4x faster
* (the extracted senseamp has ~300 nodes).
@LIB@
.include @SENSEAMP@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vcm cm 0 '@VDD@-@VCM_DROP@'
Vp inp cm dc 0
Vn cm inn dc 0
Vse se 0 PULSE(0 @VDD@ 0.3n 50p 50p 10n 20n)
xsa se inp inn dout doutb vdd 0 senseamp
Cl1 dout 0 @CLOAD@
Cl2 doutb 0 @CLOAD@
.options klu
.control
save v(dout) v(doutb)
let k = @K0@
dowhile k <= @K1@
  setseed $&k
  mc_source
  set lo = -@BOUND@
  set hi = @BOUND@
  let it = 0
  dowhile it < @NBISECT@
    let mid = ($lo + $hi)/2
    let h = mid/2
    alter vp dc = $&h
    alter vn dc = $&h
    tran 5p 2.5n
    meas tran va find v(dout) at=2.4n
    meas tran vb find v(doutb) at=2.4n
    if va > vb
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    let it = it + 1
  end
  let off = ($lo + $hi)/2
  echo RESULT off_$&k $&off
  let k = k + 1
end
.endc
.end
