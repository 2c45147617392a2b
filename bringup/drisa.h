#ifndef DRISA_H
#define DRISA_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

enum drisa_error {
    DRISA_OK = 0,
    DRISA_ERR_ARGUMENT,
    DRISA_ERR_BUS,
    DRISA_ERR_BAD_N,
    DRISA_ERR_N_REFUSED,
    DRISA_ERR_READBACK,
    DRISA_ERR_BAND_FAIL,
    DRISA_ERR_TRIM_FAIL,
    DRISA_ERR_TIMEOUT,
    DRISA_ERR_LOST,
    DRISA_ERR_IDLE,
    DRISA_ERR_REGISTER,
    DRISA_ERR_LOCK_FAIL
};

enum drisa_register {
    DRISA_CTRL = 0,
    DRISA_NDIV = 1,
    DRISA_BAND = 2,
    DRISA_TRIM = 3,
    DRISA_STATUS = 4,
    DRISA_GAIN = 5
};

#define DRISA_CTRL_START 0x01u
#define DRISA_CTRL_RELOCK 0x02u
#define DRISA_CTRL_MANUAL 0x04u

#define DRISA_STATUS_BUSY 0x01u
#define DRISA_STATUS_LOCKED 0x02u
#define DRISA_STATUS_LOST 0x04u
#define DRISA_STATUS_BAND_FAIL 0x08u
#define DRISA_STATUS_TRIM_FAIL 0x10u
#define DRISA_STATUS_BAD_N 0x20u
#define DRISA_STATUS_LOCK_FAIL 0x40u

#define DRISA_N_LEAST 16u
#define DRISA_N_MOST 24u
#define DRISA_BAND_MOST 15u
#define DRISA_TRIM_MOST 31u

/* a bus access returns 0 when done, anything else is a bus error; a write must take
   effect before the next access returns */
typedef int (*drisa_read_fn)(void *context, unsigned address, uint8_t *value);
typedef int (*drisa_write_fn)(void *context, unsigned address, uint8_t value);

struct drisa_bus {
    drisa_read_fn read;
    drisa_write_fn write;
    void *context;
};

/* NDIV for the next start; refused here outside 16 to 24 before the bus is touched */
int drisa_set_n(const struct drisa_bus *bus, unsigned n);
int drisa_get_n(const struct drisa_bus *bus, unsigned *n);

/* start a calibration, or a start with the band and trim given */
int drisa_start(const struct drisa_bus *bus, int relock);
int drisa_start_manual(const struct drisa_bus *bus, unsigned band, unsigned trim, int relock);

/* at most reads STATUS reads; status (may be null) gets the last one */
int drisa_wait_lock(const struct drisa_bus *bus, unsigned reads, uint8_t *status);
int drisa_lock(const struct drisa_bus *bus, unsigned n, int relock, unsigned reads,
               uint8_t *status);

int drisa_read_status(const struct drisa_bus *bus, uint8_t *status);
int drisa_read_band_trim(const struct drisa_bus *bus, unsigned *band, unsigned *trim);
int drisa_read_gain(const struct drisa_bus *bus, unsigned *gain);
int drisa_clear_lost(const struct drisa_bus *bus);

/* short name of a return code, "unknown" for a code that is not one */
const char *drisa_error_name(int code);

#ifdef __cplusplus
}
#endif

#endif
