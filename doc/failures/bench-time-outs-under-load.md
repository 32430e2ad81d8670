# Bench time-outs under CI's load

Since the power-up case runs within the fullscale bench, a clean-clone `bash .ci/run` keeps all 8 cores busy for about 40 minutes, with the interference, model and fullscale benches of three corners sharing them. Their wall times came close to their time-outs: in the run of 92e1557 (2026-12-24 06:27 UTC) the interference bench took 29.2 minutes at ss_cold against 30, the model bench up to 27.2 against 30 and the fullscale bench up to 33.2 against 40. In the run of f9171d3 (09:33 UTC) the interference bench at ss_cold passed its 30 minutes, so its rows gave no value and the column ended SIGNOFF FAIL; the model bench took up to 28.5 minutes and the fullscale bench 34.3.

The time-outs only guard against a hung run; no figure depends on them. They are now about one and a half times the longest wall time seen under CI's load: 45 minutes for the interference and model benches and 50 for the fullscale bench. CI itself still takes about 48 minutes against its 30-minute aim.
