# Register map gave the wrong trim target reset

The register map gave 2550 as the reset of TRIM_TARGET, while the logic reset
it to 2507. Firmware that restored the documented value would have lifted
every trim target by 1.7%. The map now gives the package's value, and the
value is stated once, in the logic package, next to the span weights that it
was fitted with.
