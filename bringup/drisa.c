#include "drisa.h"

#include <stddef.h>

#define STATUS_RESERVED 0x80u
#define STATUS_FAIL (DRISA_STATUS_BAND_FAIL | DRISA_STATUS_TRIM_FAIL | DRISA_STATUS_LOCK_FAIL)

static const char *const error_names[] = {
    [DRISA_OK] = "ok",
    [DRISA_ERR_ARGUMENT] = "argument",
    [DRISA_ERR_BUS] = "bus",
    [DRISA_ERR_BAD_N] = "bad_n",
    [DRISA_ERR_N_REFUSED] = "n_refused",
    [DRISA_ERR_READBACK] = "readback",
    [DRISA_ERR_BAND_FAIL] = "band_fail",
    [DRISA_ERR_TRIM_FAIL] = "trim_fail",
    [DRISA_ERR_TIMEOUT] = "timeout",
    [DRISA_ERR_LOST] = "lost",
    [DRISA_ERR_IDLE] = "idle",
    [DRISA_ERR_REGISTER] = "register",
    [DRISA_ERR_LOCK_FAIL] = "lock_fail",
};

const char *drisa_error_name(int code)
{
    if (code < 0 || (size_t)code >= sizeof error_names / sizeof error_names[0])
        return "unknown";
    return error_names[code];
}

static int usable(const struct drisa_bus *bus)
{
    return bus != NULL && bus->read != NULL && bus->write != NULL;
}

static int bus_read(const struct drisa_bus *bus, unsigned address, uint8_t *value)
{
    return bus->read(bus->context, address, value) ? DRISA_ERR_BUS : DRISA_OK;
}

static int bus_write(const struct drisa_bus *bus, unsigned address, uint8_t value)
{
    return bus->write(bus->context, address, value) ? DRISA_ERR_BUS : DRISA_OK;
}

/* a field read with bits above its width */
static int read_field(const struct drisa_bus *bus, unsigned address, unsigned most,
                      unsigned *value)
{
    uint8_t raw;
    int error = bus_read(bus, address, &raw);

    if (error)
        return error;
    if (raw > most)
        return DRISA_ERR_REGISTER;
    *value = raw;
    return DRISA_OK;
}

/* the logic never sets locked beside busy or a failure, busy beside a failure, nor two
   failures */
static int status_valid(uint8_t status)
{
    unsigned fail = status & STATUS_FAIL;

    if (status & STATUS_RESERVED)
        return 0;
    if ((status & DRISA_STATUS_LOCKED) && (status & (DRISA_STATUS_BUSY | STATUS_FAIL)))
        return 0;
    if ((status & DRISA_STATUS_BUSY) && fail)
        return 0;
    return (fail & (fail - 1u)) == 0;
}

int drisa_read_status(const struct drisa_bus *bus, uint8_t *status)
{
    uint8_t raw;
    int error;

    if (!usable(bus) || status == NULL)
        return DRISA_ERR_ARGUMENT;
    error = bus_read(bus, DRISA_STATUS, &raw);
    if (error)
        return error;
    if (!status_valid(raw))
        return DRISA_ERR_REGISTER;
    *status = raw;
    return DRISA_OK;
}

int drisa_get_n(const struct drisa_bus *bus, unsigned *n)
{
    unsigned value;
    int error;

    if (!usable(bus) || n == NULL)
        return DRISA_ERR_ARGUMENT;
    error = read_field(bus, DRISA_NDIV, DRISA_N_MOST, &value);
    if (error)
        return error;
    if (value < DRISA_N_LEAST)
        return DRISA_ERR_REGISTER;
    *n = value;
    return DRISA_OK;
}

int drisa_set_n(const struct drisa_bus *bus, unsigned n)
{
    uint8_t status;
    unsigned kept;
    int error;

    if (!usable(bus))
        return DRISA_ERR_ARGUMENT;
    if (n < DRISA_N_LEAST || n > DRISA_N_MOST)
        return DRISA_ERR_BAD_N;
    error = bus_write(bus, DRISA_NDIV, (uint8_t)n);
    if (error)
        return error;

    /* a good write clears bad_n, so a set flag is the register's own refusal */
    error = drisa_read_status(bus, &status);
    if (error)
        return error;
    if (status & DRISA_STATUS_BAD_N)
        return DRISA_ERR_N_REFUSED;
    error = drisa_get_n(bus, &kept);
    if (error)
        return error;
    return kept == n ? DRISA_OK : DRISA_ERR_READBACK;
}

/* relock is stored by a CTRL write without start, and a start leaves it */
static int start(const struct drisa_bus *bus, unsigned mode, int relock)
{
    int error = bus_write(bus, DRISA_CTRL, (uint8_t)(relock ? DRISA_CTRL_RELOCK : 0u));

    if (error)
        return error;
    return bus_write(bus, DRISA_CTRL, (uint8_t)(DRISA_CTRL_START | mode));
}

int drisa_start(const struct drisa_bus *bus, int relock)
{
    if (!usable(bus))
        return DRISA_ERR_ARGUMENT;
    return start(bus, 0u, relock);
}

int drisa_start_manual(const struct drisa_bus *bus, unsigned band, unsigned trim, int relock)
{
    int error;

    if (!usable(bus) || band > DRISA_BAND_MOST || trim > DRISA_TRIM_MOST)
        return DRISA_ERR_ARGUMENT;
    error = bus_write(bus, DRISA_BAND, (uint8_t)band);
    if (error)
        return error;
    error = bus_write(bus, DRISA_TRIM, (uint8_t)trim);
    if (error)
        return error;
    return start(bus, DRISA_CTRL_MANUAL, relock);
}

int drisa_wait_lock(const struct drisa_bus *bus, unsigned reads, uint8_t *status)
{
    uint8_t last = 0;
    int error;

    if (!usable(bus) || reads == 0)
        return DRISA_ERR_ARGUMENT;
    for (unsigned k = 0; k < reads; k++) {
        error = drisa_read_status(bus, &last);
        if (error)
            return error;
        if (status != NULL)
            *status = last;
        if (last & DRISA_STATUS_BAND_FAIL)
            return DRISA_ERR_BAND_FAIL;
        if (last & DRISA_STATUS_TRIM_FAIL)
            return DRISA_ERR_TRIM_FAIL;
        if (last & DRISA_STATUS_LOCK_FAIL)
            return DRISA_ERR_LOCK_FAIL;
        if (last & DRISA_STATUS_LOCKED)
            return DRISA_OK;
        if (!(last & DRISA_STATUS_BUSY))
            return (last & DRISA_STATUS_LOST) ? DRISA_ERR_LOST : DRISA_ERR_IDLE;
    }
    return DRISA_ERR_TIMEOUT;
}

int drisa_lock(const struct drisa_bus *bus, unsigned n, int relock, unsigned reads,
               uint8_t *status)
{
    int error;

    if (!usable(bus) || reads == 0)
        return DRISA_ERR_ARGUMENT;
    error = drisa_set_n(bus, n);
    if (error)
        return error;
    error = drisa_start(bus, relock);
    if (error)
        return error;
    return drisa_wait_lock(bus, reads, status);
}

int drisa_read_band_trim(const struct drisa_bus *bus, unsigned *band, unsigned *trim)
{
    unsigned band_read, trim_read;
    int error;

    if (!usable(bus) || band == NULL || trim == NULL)
        return DRISA_ERR_ARGUMENT;
    error = read_field(bus, DRISA_BAND, DRISA_BAND_MOST, &band_read);
    if (error)
        return error;
    error = read_field(bus, DRISA_TRIM, DRISA_TRIM_MOST, &trim_read);
    if (error)
        return error;
    *band = band_read;
    *trim = trim_read;
    return DRISA_OK;
}

int drisa_read_gain(const struct drisa_bus *bus, unsigned *gain)
{
    if (!usable(bus) || gain == NULL)
        return DRISA_ERR_ARGUMENT;
    return read_field(bus, DRISA_GAIN, 0xffu, gain);
}

int drisa_clear_lost(const struct drisa_bus *bus)
{
    if (!usable(bus))
        return DRISA_ERR_ARGUMENT;
    return bus_write(bus, DRISA_STATUS, (uint8_t)DRISA_STATUS_LOST);
}
