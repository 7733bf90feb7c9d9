admittance at vctl with filter, pump and ring attached
* ---------------------------------------------------------------------------
* table_filter.sp: vctl admittance over frequency, vctl and boost
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice

* ---- supplies and controls -------------------------------------------------
vsupply vdd     0  {vdd}
vhigh   high    0  {vdd}
vss     vss     0  0
vboost  boost   0  0
vsrc    vctl    0  dc {0.5*vdd} ac 1

* ---- filter released, pump enabled and idle, ring running in band 16 -------
xbias   high ibias_cp ibias_vco vdd vss                                     bias
xcp     vss vdd vss vdd high vss vss vss vss boost ibias_cp high vctl vdd vss  cp
xlf     vctl vss vss boost vdd vss                                          lf
xvco    vctl high vss vss vss vss high ibias_vco ck vdd vss                 vco
xbuf    ck out vdd vss                                                      outbuf
cload   out vss 100f

.csparam fraction_first = {fraction_first}  fraction_last = {fraction_last}

.control
set num_threads=1
set numdgt = 9
let vd = @vsupply[dc]
let steps = floor((fraction_last - fraction_first)/0.1 + 0.5)

* ---- one sweep per boost and control voltage, 1 kHz to 1 GHz ----------------
* Control fractions run from fraction_first to fraction_last in steps of 0.1.
foreach boost 0 1
  alter vboost dc = $boost*vd
  let step = 0
  while step le steps
    let fraction = fraction_first + 0.1*step
    alter vsrc dc = fraction*vd
    ac dec 10 1k 1g
    let conductance = real(-i(vsrc))
    let susceptance = imag(-i(vsrc))
    let hertz = real(frequency)
    let index = 0
    while index < length(hertz)
      let point = hertz[index]
      let real_part = conductance[index]
      let imaginary_part = susceptance[index]
      echo filter $boost $&fraction $&point $&real_part $&imaginary_part
      let index = index + 1
    end
    destroy all
    let step = step + 1
  end
end
quit
.endc
.end
