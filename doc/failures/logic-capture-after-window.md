# Logic: a late edge captured at count 0

The capture registers were qualified by phase alone, and outside a window the count is held at 0. A crossing made in the signal window's last comparator delay gives an edge after the window has closed, while the ramp falls back, and the signal capture took it at count 0 or at the window's last count. The row then read minus the reset count (about -90 in an even column, -150 to -200 in an odd one) with over_range low, for a pixel about 1.13 V below its reset level in an even column. The same path took the edge of a pixel more than 64 LSB above its reset level, which crosses in the transfer, so such a pixel read minus its reset count, differently in odd and even columns. No bench showed it, because the model dropped an edge still on its way when the ramp fell back, and no transistor run crossed within a delay of a window's end. The captures now take an edge only inside their window, a comparator already high as a window opens reads under-range, under-range clips at -32 in both parities, and the model delivers an edge due within the comparator's reversal time, which the model bench measures.
