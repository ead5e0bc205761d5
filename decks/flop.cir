echo "CRAVEL BEGIN {{hash}}" >> results.txt
destroy all
{{alters}}
delete all
save v({{clock}}) v({{output}}) v({{pin}})
tran {{print_step}}p {{stop}}p 0 {{max_step}}p uic
meas tran clk_fall when v({{clock}})={{half}} rise=1 td={{fall_start}}p
meas tran out50_fall when v({{output}})={{half}} fall=1 td={{fall_start}}p
meas tran near50_fall when v({{pin}})={{half}} fall=1 td={{fall_start}}p
meas tran out90_fall when v({{output}})={{high}} fall=1 td={{fall_start}}p
meas tran out10_fall when v({{output}})={{low}} fall=1 td={{fall_start}}p
meas tran pre_fall find v({{output}}) at={{fall_start}}p
meas tran end_fall find v({{output}}) at={{fall_end}}p
meas tran clk_rise when v({{clock}})={{half}} rise=1 td={{rise_start}}p
meas tran out50_rise when v({{output}})={{half}} rise=1 td={{rise_start}}p
meas tran near50_rise when v({{pin}})={{half}} rise=1 td={{rise_start}}p
meas tran out10_rise when v({{output}})={{low}} rise=1 td={{rise_start}}p
meas tran out90_rise when v({{output}})={{high}} rise=1 td={{rise_start}}p
meas tran pre_rise find v({{output}}) at={{rise_start}}p
meas tran end_rise find v({{output}}) at={{rise_end}}p
let tend = time[length(time)-1]
print clk_fall >> results.txt
print out50_fall >> results.txt
print near50_fall >> results.txt
print out90_fall >> results.txt
print out10_fall >> results.txt
print pre_fall >> results.txt
print end_fall >> results.txt
print clk_rise >> results.txt
print out50_rise >> results.txt
print near50_rise >> results.txt
print out10_rise >> results.txt
print out90_rise >> results.txt
print pre_rise >> results.txt
print end_rise >> results.txt
print tend >> results.txt
echo "CRAVEL END {{hash}}" >> results.txt
