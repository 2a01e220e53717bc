{% include "_stimulus.ctl" %}
meas tran {{ tag }}_charge integ i(v{{ pin | lower }}) from={{ watch }} to={{ stop }}
destroy all
