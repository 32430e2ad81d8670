# Model agreement on odd columns

With the pixel sinks' bias sampled on 150 fF, the model bench's odd column read 1013 in the model against 1011 in the array at 990 mV (tt). The sampling switch's release lifted the column line by 3.6 mV after auto-zero, and the sink's own gate-drain capacitance pulled the held bias with the line's fall, 0.9 mV over full scale, while the model took the nominal pixel step. The hold capacitor is now 1.35 pF, and the model converts the column line's own fall between the transistor run's two crossings. The same bench then read 1 LSB on both parities.
