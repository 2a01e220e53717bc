{% include "_stimulus.ctl" %}
meas tran {{ tag }}_cross when v({{ output | lower }})={{ middle }} {{ sense }}=1 td={{ watch }}
meas tran {{ tag }}_first when v({{ output | lower }})={{ first }} {{ sense }}=1 td={{ watch }}
meas tran {{ tag }}_second when v({{ output | lower }})={{ second }} {{ sense }}=1 td={{ watch }}
meas tran {{ tag }}_charge integ i(vvdd) from={{ watch }} to={{ stop }}
meas tran {{ tag }}_load integ @cload[i] from={{ watch }} to={{ stop }}
meas tran {{ tag }}_final find v({{ output | lower }}) at={{ stop }}
destroy all
