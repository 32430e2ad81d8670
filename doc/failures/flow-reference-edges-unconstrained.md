# Logic flow: reference edges without an arrival

The first routed run of the logic top stopped in the flow bench's timing check, which found the two reference-edge inputs cmp_bottom and cmp_top without an input delay and the first stages of their synchronisers as unconstrained endpoints. The constraints bounded those inputs with set_max_delay alone, which OpenSTA does not time from a port that has no arrival. The inputs now get an input delay of zero against the count clock, only as an arrival for the bound of one count, and hold stays cut. Both corners then time every endpoint.
