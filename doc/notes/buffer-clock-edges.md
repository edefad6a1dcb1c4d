# Buffers: clock edges too slow at ss

With an 8/10-fin driver into 5 fF the clock buffer's edges were 24 and 22 ps at ss, past the
20 ps that the divider and retimer are timed with.

Fix: a 12/15-fin driver, 18.3 and 17.9 ps at ss.
