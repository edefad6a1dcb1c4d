# Buffers: operating point of sixteen self-biased stages

Decks with the ring and all sixteen buffers failed their operating point (NaN or no
convergence), first with a five-stage output taper at ff and then with the full core.

Fix: the output buffer's taper is three stages. Every deck that holds the buffers sets a nodeset
of vdd/2 on each buffer's bias and restore nodes (decks.buffer_nodesets) and adds a 1 GΩ shunt
on every node (`rshunt=1e9`, which moves a bias node by about 1 mV; 100 MΩ moved it by 9 mV,
about 1 % of duty).
