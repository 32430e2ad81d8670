# Interference in the reset window

The interference bench let the neighbours cross only in the signal window. With all 255 neighbours crossing the reset window together with the victim, against neighbours quiet in both windows, the victim's code moved -0.304 counts at ff_hot in the bench's own decks (comparator extracted). The shared gate line of the pixels' current sinks carried the reference's column-line steps into the victim's sink, and the 256 level shifters committing together bounced GNDL while the victim's own shifter decided.

The pixel sinks now sample their bias during auto-zero (column bias sampling), which took the shift to -0.140 counts, and odd columns cross later than even ones through a shift capacitor on their input, so that only half the array commits with any column. The bench now searches both windows. The design note on the interference path has the measurements.
