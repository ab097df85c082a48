#include <stdio.h>
#include <string.h>

#include "bringup.h"

#define STATUS_LOCKED 0x0001u
#define STATUS_FAILED 0x0004u

/* REGISTER ACCESS */
int pll_write(unsigned address, unsigned value)
{
    if (address > PLL_LAST_ADDRESS || value > 0xffffu)
        return PLL_BUS_ERROR;
    return pll_bus_write(address, value) ? PLL_BUS_ERROR : PLL_OK;
}

int pll_read(unsigned address, unsigned *value)
{
    if (address > PLL_LAST_ADDRESS || value == NULL)
        return PLL_BUS_ERROR;
    if (pll_bus_read(address, value) || *value > 0xffffu)
        return PLL_BUS_ERROR;
    return PLL_OK;
}

const char *pll_result_text(int result)
{
    switch (result) {
    case PLL_OK:            return "done";
    case PLL_ABOVE_TOP:     return "the search ended above the top band";
    case PLL_BELOW_BOTTOM:  return "the search ended below the bottom band";
    case PLL_TOP_CLAMP:     return "the top band clamped high";
    case PLL_BOTTOM_CLAMP:  return "the bottom band clamped low";
    case PLL_INVALID_RATIO: return "invalid ratio";
    case PLL_TOO_MANY_HOPS: return "a fifth band hop without lock";
    case PLL_ACQUIRE_TIMEOUT: return "acquisition ran past its 4000 cycles";
    case PLL_TIMEOUT:       return "no lock within the limit";
    case PLL_BAD_ARGUMENT:  return "bad argument";
    case PLL_BUS_ERROR:     return "register access failed";
    default:                return "unknown result";
    }
}

static int ratio_field(unsigned ratio)
{
    switch (ratio) {
    case 16: return 0;
    case 18: return 1;
    case 20: return 2;
    default: return -1;
    }
}

/* BRING-UP */
int pll_bringup(unsigned ratio, unsigned limit, struct pll_codes *codes)
{
    unsigned status, readback, waited, step;
    int field, result;

    if (codes == NULL)
        return PLL_BAD_ARGUMENT;
    memset(codes, 0, sizeof *codes);
    field = ratio_field(ratio);
    if (field < 0 || limit == 0) {
        printf("bringup: N = %u, limit %u: %s\n", ratio, limit, pll_result_text(PLL_BAD_ARGUMENT));
        return PLL_BAD_ARGUMENT;
    }

    /* Ratio, then a restart, because the logic takes RATIO only at the end of START. */
    if ((result = pll_write(PLL_RATIO, (unsigned)field)) != PLL_OK
        || (result = pll_read(PLL_RATIO, &readback)) != PLL_OK)
        return result;
    if ((readback & 0x3u) != (unsigned)field) {
        printf("bringup: RATIO reads 0x%04x after writing %d\n", readback, field);
        return PLL_BUS_ERROR;
    }
    if ((result = pll_write(PLL_CONTROL, PLL_CONTROL_AUTO | PLL_CONTROL_RESTART)) != PLL_OK)
        return result;

    /* Poll STATUS until lock, failure or the limit */
    for (waited = 0; waited < limit;) {
        step = limit - waited < PLL_POLL_CYCLES ? limit - waited : PLL_POLL_CYCLES;
        if (pll_bus_wait(step))
            return PLL_BUS_ERROR;
        waited += step;
        if ((result = pll_read(PLL_STATUS, &status)) != PLL_OK)
            return result;
        codes->band = (status >> 8) & 0x1fu;
        codes->error = (status >> 13) & 0x7u;
        codes->cycles = waited;

        if (status & STATUS_LOCKED) {
            if ((result = pll_read(PLL_READBACK, &readback)) != PLL_OK)
                return result;
            codes->code = readback & 0x1ffu;
            codes->ptrim = (readback >> 12) & 0xfu;
            printf("bringup: N = %u locked after %u cycles\n", ratio, waited);
            printf("band = %u\nptrim = %u\ncode = %u\n", codes->band, codes->ptrim, codes->code);
            return PLL_OK;
        }

        /* A failure with no error code would be a fault of the logic, not a result. */
        if (status & STATUS_FAILED) {
            printf("bringup: N = %u failed at band %u after %u cycles, error code %u (%s)\n",
                   ratio, codes->band, waited, codes->error, pll_result_text((int)codes->error));
            return codes->error != 0 ? (int)codes->error : PLL_BUS_ERROR;
        }
    }
    printf("bringup: N = %u not locked within %u cycles, band %u\n", ratio, limit, codes->band);
    return PLL_TIMEOUT;
}
