{% include "_stimulus.ctl" %}
meas tran {{ tag }}_lowest min v({{ output | lower }}) from={{ watch }} to={{ stop }}
meas tran {{ tag }}_highest max v({{ output | lower }}) from={{ watch }} to={{ stop }}
meas tran {{ tag }}_final find v({{ output | lower }}) at={{ stop }}
destroy all
