pub mod array;
pub mod block;
pub mod compensation;
pub mod opamp;
pub mod pair;
pub mod preamp;
pub mod pseudo;
pub mod row;
pub mod row_block;
pub mod ties;

/// Fingers of one unit of a MOS row, drawn S G D G S with the source outward (DR13).
pub const UNIT_FINGERS: u32 = 2;

/// Least rows of the common-centroid input pair, whose second row mirrors the first.
pub const PAIR_LEAST_ROWS: u32 = 2;

/// Fingers of each input device come in multiples of this, one unit in each half of each of the
/// least rows, so that both devices have the same fingers in every half row.
pub const PAIR_FINGER_MULTIPLE: u32 = 2 * UNIT_FINGERS * PAIR_LEAST_ROWS;

/// Fingers of each mirror device come in multiples of this, two units of each, so that the row
/// runs A B B A.
pub const MIRROR_FINGER_MULTIPLE: u32 = 2 * UNIT_FINGERS;
