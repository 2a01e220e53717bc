{% include "_stimulus.ctl" %}
meas tran {{ tag }}_before find v({{ output | lower }}) at={{ watch }}
meas tran {{ tag }}_high find v({{ output | lower }}) at={{ high }}
meas tran {{ tag }}_low find v({{ output | lower }}) at={{ stop }}
destroy all
