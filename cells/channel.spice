* ------------------------------------------------------------------------------------------------
* channel.spice: the semi-synchronous sigma-delta loop, whole
* ------------------------------------------------------------------------------------------------
.subckt channel AVDD AVSS IIN VREF VCM IBIAS IREF CLK RST SYNC CAP0 CAP1 CAP2 DSEL0 DSEL1 D

* Gate voltages from the master current at IBIAS
xbias    AVDD AVSS IBIAS vbp vcp vcn vbn vbnc vbpc                          bias

* Electrode held at VREF, its current on to the integrator's input switch
xbuffer  AVDD AVSS IIN VREF buffer_out IREF vbp vbn vcp                     input_buffer

* Integrator: U on out, the summing node on sum
xintegrator AVDD AVSS buffer_out VCM sum out SYNC RST CAP0 CAP1 CAP2 vbp vcp vcn vbn integrator

* Hysteretic comparator on U, sampled at CLK
xcomparator AVDD AVSS out VCM decision DSEL0 DSEL1 vbnc vbpc RST            comparator
xsampler AVDD AVSS decision CLK RST D                                       sampler

* References into the summing node, steered by D
xreferences AVDD AVSS IREF D VCM sum                                        references
.ends channel
