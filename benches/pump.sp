pump: up and down currents over the control window, normal and boosted
* ----------------------------------------------------------------------------
* pump.sp: pump current match and boost ratio
* ----------------------------------------------------------------------------

.param code = 0
.csparam supply = {vdd}
.csparam window_low = {0.3*vdd}  window_high = {0.7*vdd+1m}  window_step = {0.1*vdd}

* ---- supplies and controls --------------------------------------------------
vsupply vdd  0 {vdd}
vhigh   high 0 {vdd}

vicp4 icp4 0 {vdd*floor(code/16)}
vicp3 icp3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vicp2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}

* detector outputs held still, up alone or down alone
vup    up    0 0
vupb   upb   0 {vdd}
vdn    dn    0 0
vdnb   dnb   0 {vdd}
vboost boost 0 0

* ---- pump and its loads -----------------------------------------------------
xbias high ibias_cp ibias_vco vdd 0 bias
* the ring's bias diode stands in as the second bias load
xring_load ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1

xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 boost ibias_cp high out vdd 0 cp
* the output is held at each control voltage of the sweep
vout out 0 {0.5*vdd}

.control
set num_threads=1
* Results are kept in variables, because each analysis opens a new plot and
* vectors stay behind in the plot that made them.
set ok = 1
set match_pct = 0
set boost_match_pct = 0
set boost_ratio_min = 1e9
set boost_ratio_max = 0

* ---- each code bounds the calibration's pick --------------------------------
foreach pick 0 31
  alterparam code = $pick
  reset
  foreach boosted 0 1
    alter vboost dc = $&supply*$boosted

    * up alone
    alter vup  dc = $&supply
    alter vupb dc = 0
    alter vdn  dc = 0
    alter vdnb dc = $&supply
    dc vout $&window_low $&window_high $&window_step
    let i_up = i(vout)
    set up_plot = $curplot

    * down alone
    alter vup  dc = 0
    alter vupb dc = $&supply
    alter vdn  dc = $&supply
    alter vdnb dc = 0
    dc vout $&window_low $&window_high $&window_step
    let i_up = {$up_plot}.i_up
    let i_dn = -i(vout)

    * worst |Iup - Idn| over their mean across the window
    if length(i_up) < 5 or length(i_dn) < 5
      set ok = 0
    else
      if vecmin(i_up) <= 0 or vecmin(i_dn) <= 0
        set ok = 0
      else
        let worst = vecmax(abs(200*(i_up - i_dn)/(i_up + i_dn)))
        if $boosted = 0
          set normal_plot = $curplot
          if worst > $match_pct
            set match_pct = $&worst
          end
        else
          let ratio = (i_up + i_dn)/({$normal_plot}.i_up + {$normal_plot}.i_dn)
          let ratio_low = vecmin(ratio)
          let ratio_high = vecmax(ratio)
          if worst > $boost_match_pct
            set boost_match_pct = $&worst
          end
          if ratio_low < $boost_ratio_min
            set boost_ratio_min = $&ratio_low
          end
          if ratio_high > $boost_ratio_max
            set boost_ratio_max = $&ratio_high
          end
        end
      end
    end
  end
end

* ---- figures ----------------------------------------------------------------
if $ok = 1
  echo "match_pct = $match_pct"
  echo "boost_match_pct = $boost_match_pct"
  echo "boost_ratio_min = $boost_ratio_min"
  echo "boost_ratio_max = $boost_ratio_max"
else
  echo "error: an up or down current is missing or of the wrong sign"
  quit 1
end
.endc
.end
