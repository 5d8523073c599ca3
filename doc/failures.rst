Design failures
===============

Each entry is a failure met while the column was designed, with its cause and the fix that is now in the design. Figures come from schematic simulations in ngspice with the kit's models.

