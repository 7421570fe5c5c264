/* cellstickrouter C ABI.
 *
 * Plain C: opaque handles, integer return codes (0 = success, else a CSR_E* code) and the text of
 * the last error of the calling thread from csr_last_error(). No C++ exception or STL type crosses
 * this boundary. Lengths are integers in database units (1 nm); areas in nm^2.
 */
#ifndef CSR_CSR_H
#define CSR_CSR_H

#ifdef __cplusplus
extern "C" {
#endif

#define CSR_OK 0
#define CSR_EARGUMENT 1 /* a parameter is out of range or malformed */
#define CSR_EFILE 2     /* a file could not be read or written */
#define CSR_EFORMAT 3   /* a data file is malformed */
#define CSR_EUNKNOWN 4  /* unknown rule, layer, probe or cell name */
#define CSR_EINTERNAL 9

typedef struct csr_tech csr_tech;       /* layer map + rule table of one kit */
typedef struct csr_library csr_library; /* a set of generated cells */

const char* csr_version(void);
/* Message of the last failed call on this thread ("" when none). Valid until the next call. */
const char* csr_last_error(void);

/* Technology: reads <dir>/layers.tsv and <dir>/rules.tsv. */
int csr_tech_load(const char* dir, csr_tech** out);
void csr_tech_free(csr_tech* tech);
int csr_tech_rule_count(const csr_tech* tech, int* out);
/* Name of rule i (0-based); the pointer lives as long as the tech. */
int csr_tech_rule_name(const csr_tech* tech, int i, const char** out);
int csr_tech_rule_value(const csr_tech* tech, const char* name, long* out);
/* Overrides one value of the rule table (what-if studies, the DRC probes); must stay on the 5 nm grid. */
int csr_tech_set_rule(csr_tech* tech, const char* name, long value);

/* Libraries. */
int csr_library_new(const char* name, csr_library** out);
void csr_library_free(csr_library* lib);
/* Adds the DRC probe pairs of the comma-separated rule names (NULL or "" = all) and a top cell. */
int csr_library_add_probes(csr_library* lib, const csr_tech* tech, const char* rules, const char* top);
/* Adds the empty row-template cell `name`, `sites` sites wide. */
int csr_library_add_row_template(csr_library* lib, const csr_tech* tech, int sites, const char* name);
/* Adds primitive cell `name` of `kind` (nmos_network, precharge, footer, keeper, inverter, nand2)
 * with parameters as "key=value" words, lengths as strings ("w=0.42u l=0.13u"). On error nothing is
 * added and csr_last_error() names the parameter and its allowed range. */
int csr_library_add_primitive(csr_library* lib, const csr_tech* tech, const char* kind, const char* params,
                              const char* name);
/* Adds the cell described by a topology file (cells/<cell>.cell; see cells/FORMAT.md). */
int csr_library_add_topology(csr_library* lib, const csr_tech* tech, const char* path);
/* Writes all cells as one GDS file, atomically (no partial file on failure). */
int csr_library_write_gds(const csr_library* lib, const char* path);

/* Reading cells back (the PCell library copies shapes out through these). */
int csr_library_cell_count(const csr_library* lib, int* out);
int csr_library_find_cell(const csr_library* lib, const char* name, int* out);
int csr_cell_name(const csr_library* lib, int cell, const char** out);
int csr_cell_shape_count(const csr_library* lib, int cell, int* out);
/* Shape i of a cell: layer, datatype and box corners. */
int csr_cell_shape(const csr_library* lib, int cell, int i, int* layer, int* datatype, long* x0, long* y0,
                   long* x1, long* y1);
int csr_cell_text_count(const csr_library* lib, int cell, int* out);
int csr_cell_text(const csr_library* lib, int cell, int i, int* layer, int* datatype, const char** text,
                  long* x, long* y);

#ifdef __cplusplus
}
#endif

#endif /* CSR_CSR_H */
