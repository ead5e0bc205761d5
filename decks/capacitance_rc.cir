echo "CRAVEL BEGIN {{hash}}" >> results.txt
destroy all
{{alters}}
delete all
save i(v{{pin}}) v({{pin}})
tran {{print_step}}p {{stop}}p 0 {{max_step}}p uic
meas tran charge_rise integ i(v{{pin}}) from={{rise_start}}p to={{rise_end}}p
meas tran charge_fall integ i(v{{pin}}) from={{fall_start}}p to={{fall_end}}p
meas tran end_rise find v({{pin}}) at={{rise_end}}p
meas tran end_fall find v({{pin}}) at={{fall_end}}p
let tend = time[length(time)-1]
print charge_rise >> results.txt
print charge_fall >> results.txt
print end_rise >> results.txt
print end_fall >> results.txt
print tend >> results.txt
echo "CRAVEL END {{hash}}" >> results.txt
