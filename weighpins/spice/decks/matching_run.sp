* ----------------------------------------------------------------------------
* matching_run.sp : one pin and side state, search for both edges
* ----------------------------------------------------------------------------
* {{tag}}: {{pin}} with {{state}}
set missed = 0
{{setup}}
alter @{{source}}[pwl] = {{edges}}
alter @Vmatch_in[pwl] = {{driver_edges}}

* pin on the driver
alter Rsource_{{pin}} 1e12
alter Rlink_{{pin}} 1e-3
alter Cmatch 0
tran {{step}} {{stop}}
write {{tag}}_tran.raw time v(match_out) {{watched}}
echo WP_TRAN {{tag}}
{{pin_rise}}
{{pin_fall}}
destroy all

* lumped capacitor in its place
* The cell is off the driver now, so its inputs are held at their first levels
* to keep it from setting the time step.
alter Rsource_{{pin}} 1e-3
alter Rlink_{{pin}} 1e12
{{quiet}}
if $missed = 0
  alter Cmatch {{low}}
  tran {{step}} {{stop}}
  echo WP_TRAN {{tag}}
{{low_rise}}
{{low_fall}}
  destroy all
end
if $missed = 0
  alter Cmatch {{high}}
  tran {{step}} {{stop}}
  echo WP_TRAN {{tag}}
{{high_rise}}
{{high_fall}}
  destroy all
end

* interpolated values, one run each
if $missed = 0
{{next_rise}}
{{next_fall}}
end
if $missed = 0
  alter Cmatch $next_rise_text
  tran {{step}} {{rise_stop}}
  echo WP_TRAN {{tag}}
{{third_rise}}
  destroy all
end
if $missed = 0
  alter Cmatch $next_fall_text
  tran {{step}} {{stop}}
  echo WP_TRAN {{tag}}
{{third_fall}}
  destroy all
end
if $missed = 0
  echo WP_M {{tag}} rise $&delay_pin_rise $&delay_low_rise $&delay_high_rise $next_rise_text $&delay_third_rise
  echo WP_M {{tag}} fall $&delay_pin_fall $&delay_low_fall $&delay_high_fall $next_fall_text $&delay_third_fall
end
echo WP_STATE {{tag}}
