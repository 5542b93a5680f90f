ISENSE clamp level
==================

The first clamp limited the replica current at 2.2 to 2.4 uA instead of about 1.65 uA. Its stacked
reference devices were single 4 um devices while the series clamp and the ISENSE diode were wide
fingered devices, so they did not match, and the clamp's drain near VIN added DIBL.

Fix: the reference devices are single fingers of the devices they copy (4 um fingers, nf = 16 against
one), and the series clamp and its copy run at L = 4 um. The limit is now 1.65 to 2.12 uA over the
corners (``ota_clamp``). It still spreads by about 8% per corner because it follows the bias.
