* ----------------------------------------------------------------------------
* pincap_run.sp : one pin and side state, both edges
* ----------------------------------------------------------------------------
* {{tag}}: {{pin}} with {{state}}
{{setup}}
alter @{{source}}[pwl] = {{high}}
op
write {{tag}}_high.raw {{currents}}
alter @{{source}}[pwl] = {{low}}
op
write {{tag}}_low.raw {{currents}}
{{sequence}}
alter @{{source}}[pwl] = {{edges}}
tran {{step}} {{stop}}
write {{tag}}_tran.raw time v({{node}}) {{watched}} {{currents}}
echo WP_TRAN {{tag}}
echo WP_STATE {{tag}}
