echo "CRAVEL BEGIN {{hash}}" >> results.txt
destroy all
{{alters}}
alter @vstep[pwl] = {{step}}
delete all
save v(l0) v({{far}})
tran {{print_step}}p {{stop}}p 0 {{max_step}}p
let lag = v(l0) - v({{far}})
meas tran moment integ lag from=0 to={{stop}}p
meas tran end_far find v({{far}}) at={{stop}}p
let tend = time[length(time)-1]
print moment >> results.txt
print end_far >> results.txt
print tend >> results.txt
echo "CRAVEL END {{hash}}" >> results.txt
