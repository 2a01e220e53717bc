{% include "_stimulus.ctl" %}
meas tran {{ tag }}_current avg i(vvdd) from={{ watch }} to={{ stop }}
meas tran {{ tag }}_final find v({{ output | lower }}) at={{ stop }}
destroy all
