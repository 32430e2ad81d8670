# Model: auto-zero release step taken on a private ramp line

The model first tripped where the ramp had risen exactly as far as the pixel had fallen, and its edges came 382 ns after that point against 298 ns in the array at tt, 8 counts apart. The comparator's input does not return to the level that auto-zero stored: the release leaves a step on it, so the comparator trips early. A column on its own bench ramp read 3.6 mV with the control line driving six columns, and 1.3 mV once the AZ line carried the array's 256 columns, each off from the array's edges by 1 and 5 counts. The missing part is the ramp line's own kick: when 256 columns release at once the shared line dips by 2.3 mV while the switches are still opening, and each column stores part of that dip. The comparator bench now holds one column on the shared ramp line, driven by the transistor ramp generator, beside the neighbours' copy, and reads 3.26 mV there, which puts the model's edges within 2 ns of the array's.
