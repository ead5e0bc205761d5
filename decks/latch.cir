echo "CRAVEL BEGIN {{hash}}" >> results.txt
destroy all
{{alters}}
delete all
save v({{data}}) v({{clock}}) v({{output}}) v({{pin}})
tran {{print_step}}p {{stop}}p 0 {{max_step}}p uic
meas tran data_in_rise when v({{data}})={{half}} rise=1 td={{data_rise_start}}p
meas tran data_out50_rise when v({{output}})={{half}} rise=1 td={{data_rise_start}}p
meas tran data_near50_rise when v({{pin}})={{half}} rise=1 td={{data_rise_start}}p
meas tran data_out10_rise when v({{output}})={{low}} rise=1 td={{data_rise_start}}p
meas tran data_out90_rise when v({{output}})={{high}} rise=1 td={{data_rise_start}}p
meas tran data_pre_rise find v({{output}}) at={{data_rise_start}}p
meas tran data_end_rise find v({{output}}) at={{data_rise_end}}p
meas tran data_in_fall when v({{data}})={{half}} fall=1 td={{data_fall_start}}p
meas tran data_out50_fall when v({{output}})={{half}} fall=1 td={{data_fall_start}}p
meas tran data_near50_fall when v({{pin}})={{half}} fall=1 td={{data_fall_start}}p
meas tran data_out90_fall when v({{output}})={{high}} fall=1 td={{data_fall_start}}p
meas tran data_out10_fall when v({{output}})={{low}} fall=1 td={{data_fall_start}}p
meas tran data_pre_fall find v({{output}}) at={{data_fall_start}}p
meas tran data_end_fall find v({{output}}) at={{data_fall_end}}p
meas tran clock_in_rise when v({{clock}})={{half}} {{open}}=1 td={{clock_rise_start}}p
meas tran clock_out50_rise when v({{output}})={{half}} rise=1 td={{clock_rise_start}}p
meas tran clock_near50_rise when v({{pin}})={{half}} rise=1 td={{clock_rise_start}}p
meas tran clock_out10_rise when v({{output}})={{low}} rise=1 td={{clock_rise_start}}p
meas tran clock_out90_rise when v({{output}})={{high}} rise=1 td={{clock_rise_start}}p
meas tran clock_pre_rise find v({{output}}) at={{clock_rise_start}}p
meas tran clock_end_rise find v({{output}}) at={{clock_rise_end}}p
meas tran clock_in_fall when v({{clock}})={{half}} {{open}}=1 td={{clock_fall_start}}p
meas tran clock_out50_fall when v({{output}})={{half}} fall=1 td={{clock_fall_start}}p
meas tran clock_near50_fall when v({{pin}})={{half}} fall=1 td={{clock_fall_start}}p
meas tran clock_out90_fall when v({{output}})={{high}} fall=1 td={{clock_fall_start}}p
meas tran clock_out10_fall when v({{output}})={{low}} fall=1 td={{clock_fall_start}}p
meas tran clock_pre_fall find v({{output}}) at={{clock_fall_start}}p
meas tran clock_end_fall find v({{output}}) at={{clock_fall_end}}p
let tend = time[length(time)-1]
print data_in_rise >> results.txt
print data_out50_rise >> results.txt
print data_near50_rise >> results.txt
print data_out10_rise >> results.txt
print data_out90_rise >> results.txt
print data_pre_rise >> results.txt
print data_end_rise >> results.txt
print data_in_fall >> results.txt
print data_out50_fall >> results.txt
print data_near50_fall >> results.txt
print data_out90_fall >> results.txt
print data_out10_fall >> results.txt
print data_pre_fall >> results.txt
print data_end_fall >> results.txt
print clock_in_rise >> results.txt
print clock_out50_rise >> results.txt
print clock_near50_rise >> results.txt
print clock_out10_rise >> results.txt
print clock_out90_rise >> results.txt
print clock_pre_rise >> results.txt
print clock_end_rise >> results.txt
print clock_in_fall >> results.txt
print clock_out50_fall >> results.txt
print clock_near50_fall >> results.txt
print clock_out90_fall >> results.txt
print clock_out10_fall >> results.txt
print clock_pre_fall >> results.txt
print clock_end_fall >> results.txt
print tend >> results.txt
echo "CRAVEL END {{hash}}" >> results.txt
