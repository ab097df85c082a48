#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "bringup.h"

/* Verilator refuses a timing control inside a DPI-exported task, so the bring-up code runs
   on its own stack and hands each bus access back to the harness, which makes it with its
   own write and read tasks and resumes the code with the result. */

enum request_kind { REQUEST_DONE = 0, REQUEST_WRITE = 1, REQUEST_READ = 2, REQUEST_WAIT = 3 };
enum job { JOB_BRINGUP = 0, JOB_READ = 1, JOB_WRITE = 2 };

#define STACK_BYTES (256 * 1024)

static ucontext_t harness_context, code_context;
static char *stack;
static int running;

static struct {
    int kind;
    unsigned address;
    unsigned value;
} request;

static unsigned answer;
static int job, job_ratio, job_limit, job_address, job_value;

/* BUS, SEEN FROM THE CODE */
static int hand_over(int kind, unsigned address, unsigned value)
{
    if (!running)
        return 1;
    request.kind = kind;
    request.address = address;
    request.value = value;
    swapcontext(&code_context, &harness_context);
    return 0;
}

int pll_bus_write(unsigned address, unsigned value)
{
    return hand_over(REQUEST_WRITE, address, value);
}

int pll_bus_read(unsigned address, unsigned *value)
{
    if (hand_over(REQUEST_READ, address, 0))
        return 1;
    *value = answer;
    return 0;
}

int pll_bus_wait(unsigned cycles)
{
    return hand_over(REQUEST_WAIT, 0, cycles);
}

/* JOBS */
static void run_job(void)
{
    struct pll_codes codes;
    unsigned value = 0;
    int result;

    switch (job) {
    case JOB_BRINGUP:
        result = pll_bringup((unsigned)job_ratio, (unsigned)job_limit, &codes);
        break;
    case JOB_READ:
        result = pll_read((unsigned)job_address, &value);
        if (result == PLL_OK)
            printf("value = %u\n", value);
        break;
    case JOB_WRITE:
        result = pll_write((unsigned)job_address, (unsigned)job_value);
        if (result == PLL_OK)
            result = pll_read((unsigned)job_address, &value);
        if (result == PLL_OK)
            printf("value = %u\n", value);
        break;
    default:
        result = PLL_BAD_ARGUMENT;
    }
    fflush(stdout);
    request.kind = REQUEST_DONE;
    request.address = 0;
    request.value = (unsigned)result;
    running = 0;
}

/* CALLS FROM THE HARNESS */
int bringup_begin(int which, int ratio, int limit, int address, int value)
{
    if (stack == NULL && (stack = malloc(STACK_BYTES)) == NULL)
        return 1;
    job = which;
    job_ratio = ratio;
    job_limit = limit;
    job_address = address;
    job_value = value;
    if (getcontext(&code_context))
        return 1;
    code_context.uc_stack.ss_sp = stack;
    code_context.uc_stack.ss_size = STACK_BYTES;
    code_context.uc_link = &harness_context;
    makecontext(&code_context, run_job, 0);
    running = 1;
    return 0;
}

/* Resumes the code with the answer to its last read; returns its next request. */
int bringup_next(int last, int *address, int *value)
{
    if (!running)
        return -1;
    answer = (unsigned)last;
    swapcontext(&harness_context, &code_context);
    *address = (int)request.address;
    *value = (int)request.value;
    return request.kind;
}
