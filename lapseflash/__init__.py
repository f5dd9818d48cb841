"""Transfer function, record reading and figures of the lapseflash ADC."""
